* probes case: a deck with a keeper on the bootstrap net of half A (the name is replaced by the test)
.include cells.spice
xa in out vdd 0 half
vk k KEEPER_B 1.2
rk k KEEPER_T 1g
vdd vdd 0 1.2
.control
op
print v(KEEPER_T)
.endc
.end
