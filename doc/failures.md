# Design failures

Each entry is a failure met while building the macro, with its cause and the fix.

## Input latches closed too late

The first ctrl closed the input latches through NOR(CLKI, PCH_B) and two buffers, five gates from the
CLK pin. At tt LOPEN fell 0.27 ns after the edge, while the inputs may move 0.3 ns after it.
The cause was the gate count and a unit NOR driving the buffer at a fan-out of about twelve.
LOPEN is now NAND(CLKB, not PCH_B) in a four-times NAND driving an inv_8, three gates from the pin,
and falls in 0.14 ns at tt (scratch run of ctrl with 16 latch, precharge and write-driver loads).

## Array transient stopped with a time step too small

With method=gear and reltol=1e-3 the macro's transient stopped 0.5 ns into the first access on
the clock node. The default trapezoidal method ran but returned wrong read data in a four-cycle
smoke run, because it rings on the boosted wordline. The benches keep gear with reltol=1e-4 and
use the KLU solver, which cut the smoke run from 207 s to 148 s.

## Read SNM of a collapsed cell read positive

The first snm bench took each lobe as the largest gap of the rotated butterfly over the whole
sweep. For a cell whose low level sits above the other side's threshold (one stable state), the
gap still changes sign once, so both "lobes" read about 700 mV. Each lobe is now taken on its own
side of u = 0 with the sign that a real lobe has, and the sweep stays inside the square of the
supply. A collapsed cell now reads below zero (tests/test_snm.tcl).
