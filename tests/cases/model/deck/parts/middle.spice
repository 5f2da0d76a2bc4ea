* middle level
.include ../leaf.spice

.subckt buf A Y
xinner A Y inner
.ends buf

.subckt inner A Y
r1 A Y 1k
.ends inner
