* loop case: a run's header
.temp -20
.param vdd=1.08
.param fast=0.0
