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

## TG1's turn-off step lifted the boost

The first driver opened TG1 at cutoff with nothing to cancel its channel charge. On a write the
floating wordline stepped about 50 mV above VDD before BST rose, so alpha grew towards the 150 mV
limit at fs_hot. A PMOS charge dummy (source and drain on WL, gate driven opposite to TG1's PMOS)
now takes that charge back, and WL sits about 5 mV above VDD before the boost at tt.

## Hold dip cancelled by the bitline precharge

With BST falling at the plan's time, the dip came while the precharge was pulling the written
bitline back to VDD. That swing couples about 30 mV into WL through the 16 access devices and
left a dip of 26 to 35 mV. Two weak long-channel pull-ups now hold the shape tap, and so BST,
about 2.5 ns after WLIN falls, after the bitlines have settled. The dip is now 50 to 69 mV over
the five corners (core bench).

## Boost capacitor smaller than budgeted

The plan's Cb of 2.7 to 3.0 fF put alpha over the 130 mV design bound at fs_hot, because the
wordline's own capacitance seen by the boost came out near 27 fF. Cb is 1.2 um by 1.2 um
(about 2.35 fF), which gives alpha from 82 mV (sf_cold) to 110 mV (fs_hot).

## Array bench slower than budgeted

The plan budgeted about 20 s of CPU a cycle and 25 min a corner for the array bench. The macro
costs about 35 to 45 s a cycle with gear integration at reltol 1e-4, and the 65-cycle run took
43 min at tt and 51 to 52 min at each other corner with all eight cores busy. A 60 min time-out
left too little margin, so the array bench's limit is 90 min. CI's wall time grows to match (see
the README).

## Boost lost on the drawn wordline

The first extraction of the drawn core gave alpha = 65 mV at tt, against 117 mV on the schematic
without its wire estimate. The drawn wordline carries about 23 fF of wiring (7.8 fF to VSS through
the Metal2 ground straps and poly, 2.5 fF to the VDD rail under the Metal3 line, 4.3 fF inside the
driver), where the schematic had estimated 6 fF. Cb grew from 1.2 um to 1.6 um square (2.35 fF to
4.10 fF), chosen from the extracted netlist with only Cb changed (87.7 mV at sf_cold, 119.8 mV at
fs_hot). In the CI run on commit 15b2cdf the core bench on the extracted core gives 89.1 to
121.0 mV over the five corners.

## Sense amplifier offset from its own dummies

The first drawn amplifier showed a systematic offset of about 16.6 mV on its extracted netlist at
tt. Dummies that share a diffusion with a signal net must sit on that net to be dropped by the LVS,
so they loaded PL and OUTR only, and the offset moves by about 14 mV per fF on PL and PR and 16 mV
per fF on OUTL and OUTR. PR and OUTL now carry copies of the same dummy loads, and each NMOS latch
device has islands of both orientations. The extracted amplifier's nominal offset is -2.1 mV.

Note that Magic gives each shorted dummy the junction area of most of its net and its partner none.
The error is the same on both sides, but it slows the extracted amplifier by about 0.1 ns.

## Rule script read rounding slivers as substrate ties

With the middle tie strip left out, the own rule script still reported no LU.b violation. Where an
n-well is written as two boxes that meet inside a P+ diffusion, subtracting them in turn left a
P+ strip about 1e-16 um high outside the well, which counted as a tie. Pieces thinner than 1e-6 um are now
dropped, and a known-answer case (tie_split_well) keeps it so.

## Rule script flagged its own strips

On the first drawn core the rule script reported Metal1 spacings of 5 nm and 0.1 um where Magic's
CIF had cut one shape into strips with other strips between them. Only the part of a gap that no
metal of the layer fills now counts as a spacing, with a known-answer case for a filled gap and one
for a notch beside a bridge.

## Hold dip not settled at the sign-off tolerance

The dip on the extracted core at tt read 66.3 to 67.3 mV with gear at reltol 1e-4, 68.0 to 68.3 mV
at 3e-5 and 68.7 to 68.9 mV at 1e-5, while alpha moved 0.4 % and the access time 0.2 % from 1e-4 to
3e-5. A smaller tmax (0.05 ns) at 1e-4 did not move the dip, so the error is the tolerance and not
the time step. The core bench now sets reltol 3e-5 for itself, and `make tolerance` runs it once
more at 1e-5 and prints the change of alpha, dip and access time.

## Model returned unknown data on every access

The first model checked its inputs with `$isunknown({CE, WE, A, TM_NOASSIST})`. Icarus 13 returns
1 for `$isunknown` of a concatenation even when every bit is known, so every access drove DOUT to
x, and the first reset test counted 2227 unknown controller outputs. The model now tests the XOR
reduction of the same bits against x, and the model's tests check that a known read returns its
word.
