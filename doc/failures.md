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
use the KLU solver, which cut the smoke run from 207 s to 148 s. On the extracted macro the power
bench at reltol 5e-4 stopped the same way at ss_cold and sf_cold, so each bench's looser setting is
shown at all five corners first (doc/tolerance.md).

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

## Wordline pulled off VDD by the amplifiers with TM_NOASSIST set

With TM_NOASSIST set, the extracted core's wordline sat 19.2 mV from VDD at sf_cold and 25.4 mV at
ff, 1.08 V, 85 C, against 30 mV allowed. The whole deviation came in the reads, in the 0.1 ns after
SAE rose. Each StrongARM's input pair pulls its bitlines down by 0.3 to 0.55 V when the tail
turns on, and the bitlines couple into the wordline through the access devices and about 0.25 fF of
wire a line, while TG1 and the decoder's inv_8 alone hold it. With the amplifiers of columns 1 to 15
taken off the bitlines in a copy of the core bench at sf_cold, the deviation fell from 18.2 mV to
0.9 mV.

A tail switch of half the width slowed the kickback and took only a quarter off (19.4 mV at the
crossing), so the hold was strengthened instead. Each driver now has a PMOS from VDD to WL, 14 um
at L 0.2 um, on while WLIN and TM_NOASSIST are both high (NHG = NAND2(NA, WLIN)). L 0.2 um leaks
1.0 nA/um against 4.3 nA/um at 0.13 um (ff, 1.32 V, 85 C), for 1.7 times the on resistance, so the
device that gives the same hold leaks a quarter as much, about 14 nA a row while idle. Its drain
added enough wordline capacitance to take alpha from 89 to 67 mV at sf_cold, so Cb grew from 1.6 to
1.85 um square (4.1 to 5.4 fF), which restored 85 mV. On the extracted core the deviation is now
2.9 mV at sf_cold and 7.9 mV at ff, 1.08 V, 85 C, and 2.1 mV at tt on the whole extracted macro.

## Drawn timing chain twice as slow as the schematic's

On the first extraction of the whole macro, SAE rose 3.30 ns after CLK at tt and DOUT0 followed at
3.79 ns, against 1.70 ns and 2.1 ns for the schematic periphery. The eight dly_1 stages ran at 0.31
to 0.38 ns each instead of about 0.15 ns, because every stage of the drawn chain drives 2.6 fF of
pin bars and tracks (6 fF at the taps with risers to the other rows) beside about 2 fF of gate.
dly_1 is now four times as wide at the same 0.5 um length, so that its own load sets its delay
again: SAE rises at 2.03 ns and DOUT0 at 2.58 ns at tt on the extracted macro, with the wordline at
1.23 ns. A shorter channel would have done the same but moved the cell's pins, which the timing
row's tracks are drawn around.

## Model parameters taken without the drawn periphery

The model took CLK to SAE and the wordline levels from the core bench, whose control gates are
joined by ideal nets. With the periphery drawn, that bench no longer reflects the macro's timing, so
the model bench and the self-test bench now take their wordline and timing figures from the macro's
wordline bench, which simulates the whole extracted macro. With two rows measured, the model's
alpha is the smaller of the two.

## Block corners closer than the Metal4 spacing

The columns block, the array block and the odd amplifiers were first stacked edge to edge. Their
end straps (the columns' VDD and VSS, the array's outer VDDA) then met corner to corner 0.20 um
apart, under the 0.21 um Metal4 spacing. The blocks now sit 0.3 um apart and the bitlines cross the
gap on Metal2.

## Supply drop through single vias

The first resistance extraction of the drawn macro (`make irdrop`) gave 37.3 mV of drop at the far
wordline driver and 58.1 mV at the far amplifier in a read at tt, against the plan's 10 mV. Every
joint from a strap to a rail was a single via stack (27 ohm from each VDDW strap to a driver's
rail), and a 1 um ring carried the whole current from a 2 um pin. Via arrays at every joint, five
joints along each driver's rail, a VDD ring on two metals with drops to the lowest stripe and one
riser per amplifier brought it to 10.1 mV and 18.6 mV. The rest is spread over the ring and the top
stripe (doc/irdrop.md), and the far amplifier stays over the target.

## Boost sagging through a long write at ff_hot

In the CI run on commit 2202482, row 0's wordline stood 98 mV over VDD at its peak and 61 mV over
VDD 1 ns before the end of the 24 ns write pulse at ff_hot, against 98 and 96 mV at tt. alpha is
taken 2 ns after WLIN rises, so it did not show the loss. Once TG1 opens, the boosted wordline
floats, and two PMOS devices have it as their source while their gate and other end sit at VDD:
the hold device (its gate NAND is high while TM_NOASSIST is clear) and TG1's PMOS (its other end is
on WLIN). Both conduct in subthreshold with the boost across them, so the loss grows steeply with
the boost and with temperature.

A scratch deck of the schematic driver with its 16 cells, the extracted wire of row 0 (28.2 fF),
ideal bitlines and a 0 V source on every device terminal on WL split the loss at ff_hot. The deck
falls from 103 to 61 mV there, against 98 to 61 mV in the macro.

| path | current at 98 mV, ff_hot | share of the sag, ff_hot | share at tt |
|---|---|---|---|
| hold device | 138 nA | 65 % | 72 % |
| TG1's PMOS | 51 nA | 25 % | 20 % |
| read stack, off | 11 nA | 9 % | 4 % |
| gates of the 32 access devices | 1.4 nA | 1 % | 3 % |
| charge dummy, TG2 and TG1's NMOS | 0.6 nA | under 1 % | under 1 % |

The junctions take no part, even with the 10.6 um² that Magic gives the shorted charge dummy, and
BST stays within 0.1 mV of VDD. The written cells flip 0.15 to 0.23 ns after WLIN rises, before the
boost arrives, so the late level does not decide a write. The circuit was not changed. The
wordline bench now prints the level 1 ns before WLIN falls as boost_end_mv, held to at least 50 mV
by the row boost_end, and it is 61.1 mV at ff_hot and 82 to 103 mV at the other corners. If it ever
falls under 50 mV, the hold device is the one to change, since it carries two thirds of the loss.

## Model delivered with figures from before the periphery was drawn

The model's default parameters were block figures from the core bench and the sa bench taken
before the periphery was drawn (T_SAE_NS 1.703, alpha 104.8 mV, T_WL_NS 0.912 and the rest).
Every bench instance of the model overrode all of them with the figures of its own block runs,
so no bench simulated the view that an integrator's logic simulation gets, and model_access
passed at 1.76 % while the delivered model read word 0 in 2.055 and 2.107 ns against 2.541 and
2.594 ns on the extracted macro, 19.14 % early (signoff sim of the model bench at tt on the tree of
commit c6a32fc). The model bench now reads the model a second time with no override, held to the
same 15 % by the row model_access_delivered, and the defaults are the tt figures of the wordline
and sa benches on the extracted macro, which the datasheet lists. The CI run of d750520 gave
1.76 % for the delivered model.
