* a capacitor with a garbled value
.subckt half sum vf
Cw1 sum vf one.fF
.ends
