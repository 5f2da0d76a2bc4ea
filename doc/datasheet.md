# sram16x16 datasheet

sram16x16 is a 16-word by 16-bit single-port synchronous SRAM macro for IHP SG13G2, built from
sg13_lv transistors on one supply. It holds the line statistics of an image-sensor chip. Each row
has a multi-level wordline driver that boosts the wordline above VDD on a write, starts a read
near VDD and then lowers it below VDD/2, and dips it briefly below ground when the access ends.
The boost helps weak cells write, the lowered level keeps cells stable for the rest of the read,
and the dip cuts the access transistors off hard. A static test pin, TM_NOASSIST, turns the assist
off, so that a tester can screen out cells that work only with it.

The macro comes with a March C- self-test controller in SystemVerilog (rtl/march_bist.sv) and a
real-number SystemVerilog model (model/sram16x16.sv) that stands for the macro in logic
simulation.

Every figure below comes from one CI run on a clean clone of commit a59c502 (`bash .ci/run` with
an empty HOME, started 2026-12-25 06:28 UTC), unless a row says otherwise. That run ended SIGNOFF
PASS for signoff/sram16x16.toml, signoff/core.toml and signoff/macro.toml. The whole macro is drawn
and extracted: "extracted macro" means that the bench simulated the capacitance extraction of the
whole drawn macro, and "drawn amplifier" and "drawn bitcell" that it simulated those cells' own
extractions. Only the core-only figure named so in the wordline table simulates schematic gates.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 | V |
| temperature | -20 | 25 | 85 | C |
| clock frequency | | | 20 | MHz |

Every DOUT in the benches drives one sg13g2_buf_1 input and 10 fF of wire.

The corners used throughout are tt (1.20 V, 25 C), ss_cold (1.08 V, -20 C), ff_hot (1.32 V,
85 C), sf_cold (1.08 V, -20 C) and fs_hot (1.32 V, 85 C). The boost capacitor is at its least at
sf_cold and at its most at fs_hot.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input | the rising edge starts an access; the high phase is the access, the low phase precharges |
| CE | input | chip enable; with CE low no wordline rises and DOUT holds |
| WE | input | 1 writes, 0 reads |
| A0 to A3 | input | word address |
| DIN0 to DIN15 | input | write data |
| DOUT0 to DOUT15 | output | read data, valid t_access after the CLK rise and held until the next read |
| TM_NOASSIST | input | static test pin; 1 holds every accessed wordline at plain VDD |
| VDD, VSS | supply | one supply for the array and the periphery; the substrate is at VSS |

In the model and the controller the buses are written as vectors (A[3:0], DIN[15:0], DOUT[15:0]).

## Operation

CE, WE, A and DIN are taken by input latches that are transparent only while CLK is low and the
bitlines precharge. The latches close two gates after the CLK pin rises. With a CLK edge as fast
as the benches' (a 0.1 ns ramp through 200 Ohm), you may change the inputs 0.3 ns after the rising
edge. A slower CLK edge needs a longer hold: 0.3 ns fails at the slow corner when CLK comes from a
weak buffer. The inputs must be stable 1 ns before the next rising edge. This setup time is the
design's budget. The benches change the inputs 0.3 ns after each edge, so no shorter setup was
run.

On a read, DOUT takes the word t_access after the rising edge and holds it through later writes
and CE-low cycles until the next read. A write leaves DOUT alone. TM_NOASSIST is meant to be set
by a tester for a whole test, and must be static while the macro is accessed.

| timing at tt | figure | source |
|---|---|---|
| CLK rise to WL at 50 % | 1.23 ns | wordline bench, extracted macro |
| CLK rise to SAE at 50 % | 2.03 ns | wordline bench, extracted macro |
| SAE to DOUT, rising and falling, sg13g2_buf_1 and 10 fF | 0.47 and 0.51 ns | sa bench, drawn amplifier |
| CLK rise to DOUT (t_access) | 2.60 ns | array bench, extracted macro |
| SAE low before LOPEN high after CLK falls | 1.18 ns | wordline bench, extracted macro |

t_access is at most 3.59 ns over the five corners (at ss_cold), against the
specification's 5 ns.

![access time at the five corners](access.png)

## Wordline levels

The plot shows row 0's wordline in three cycles of the wordline bench at three corners: an assisted
write (boost, then the dip at CLK fall), an assisted read (peak, lowered level, dip) and a read
with TM_NOASSIST set (plain VDD, no dip). The bench measures row 0, whose driver is at the left
edge of the array, and row 1, whose driver is at the right, and each figure below is the worse of
the two.

![wordline shapes](wordline.png)

| level | limit | figure | worst at | source |
|---|---|---|---|---|
| alpha, write boost above VDD | 50 to 150 mV | 82.9 to 112.0 mV | sf_cold, fs_hot | wordline bench, extracted macro |
| dip below ground at the end of an access | 20 to 200 mV | 56.4 to 83.2 mV | sf_cold, fs_hot | wordline bench, extracted macro |
| V_low/VDD, the lowered read level | at most 0.5 | 0.158 to 0.249 | ff_hot | wordline bench, extracted macro |
| WL distance from VDD with TM_NOASSIST | at most 30 mV | 3.0 mV | fs_hot | wordline bench, extracted macro |
| WL above VDD 1 ns before WLIN falls, at the end of a 24 ns write | at least 50 mV | 61.1 mV | ff_hot | wordline bench, extracted macro |

After TG1 opens on a write, the boosted wordline floats, and the hold device and TG1's PMOS leak it
back towards VDD in subthreshold. At ff_hot the boost falls from 95 mV to 61 mV by the end of a
24 ns write, and by under 10 mV at the other corners (doc/failures.md). The cells flip within
0.25 ns of the wordline's rise, so the late level does not decide the write.

With TM_NOASSIST set, each driver holds its wordline at VDD through a PMOS from VDD of its own,
beside TG1, while WLIN is high. It keeps the amplifiers' kickback on the bitlines from pulling the
wordline down when SAE rises. The core alone (row 0 with the periphery as schematic gates) gives
alpha 85.2 to 114.4 mV in signoff/core.toml.

## Read stability

The bitcell is a 6T cell on logic rules (pull-down 0.50/0.13, access 0.30/0.13, pull-up
0.15/0.13). Its read static noise margin is measured on the butterfly of two drawn cells with their
storage nodes brought out (bitcell_probe), one giving each half's curve, with the access
transistors' gates at the V_low that the drawn core's driver gives, and at VDD.

![read butterflies](butterfly.png)

| figure | limit | value | worst at | source |
|---|---|---|---|---|
| read SNM at V_low, mean - 3 sigma of 100 samples | at least 100 mV | 431 mV | ff_hot | snm bench, drawn bitcell |
| read SNM at VDD, mean - 3 sigma of 100 samples | above 0 mV | 175 mV | fs_hot | snm bench, drawn bitcell |
| SNM at V_low over SNM at VDD (stretch) | at least 1.5 | 1.95 | tt | snm bench, drawn bitcell |

## Sense amplifier

Each column has a StrongARM latch with an SR latch on its output. Its input-referred offset over
100 fixed-seed mismatch samples at tt is shown below.

![sense amplifier offset](offset.png)

| figure | limit | value | source |
|---|---|---|---|
| offset sigma, 100 samples at tt | at most 10 mV | 5.38 mV | sa bench, drawn amplifier |
| wrong decisions at ±80 and ±150 mV | 0 | 0 at every corner | sa bench, drawn amplifier |
| least bitline split when SAE rises | at least 80 mV | 702 mV (ss_cold) | array bench, extracted macro |

Bitline kickback: when SAE rises, the latch's internal nodes pull charge from the bitlines through
the input pair's gate capacitance. In the sa bench, with each line fed through 10 kOhm and loaded
with 20 fF, the common level of the pair drops by 168 mV and the split shrinks by
44 mV while SAE is high (tt, drawn amplifier). The bench's decisions at 80 mV include this loss. In
the macro the cells have split the lines by far more than that when SAE rises (bl_split above), and
the lines recover in the precharge phase. The same kickback couples into the accessed wordline,
which the driver's hold device holds with TM_NOASSIST set (Wordline levels).

## Array function and power

| figure | limit | value | worst at | source |
|---|---|---|---|---|
| read errors, checkerboard and inverse on all 256 bits | 0 | 0 | all five corners | array bench, extracted macro |
| bits compared in one run | at least 512 | 512, and 32 read before the writes | all five corners | array bench, extracted macro |
| DOUT bits lost through writes and a CE-low cycle, in 544 checks | 0 | 0 | all five corners | array bench, extracted macro |
| DOUT bits read wrong in two assisted and two TM_NOASSIST reads of rows 0 and 1 | 0 | 0 of 64 | all five corners | wordline bench, extracted macro |
| rows 0 and 1 cells wrong after assisted writes and reads | 0 | 0 | all five corners | wordline bench, extracted macro |
| rows 0 and 1 cells wrong after TM_NOASSIST writes and reads | 0 | 0 | all five corners | wordline bench, extracted macro |
| SAE low before the latches reopen | above 0 ns | 1.08 ns | ff_hot | wordline bench, extracted macro |
| average supply current, writes and reads alternating at 20 MHz | at most 150 uA | 88.0 uA | tt | power bench, extracted macro |
| standby current, clock stopped (stretch) | at most 1 uA | 2.87 uA | ff_hot | power bench, extracted macro |

The standby row is a stretch row and is not met. At ff_hot and 85 C the subthreshold current of
256 sg13_lv cells alone is a few microamps, so the row cannot be met without a retention mode that
lowers the array supply or biases the cells, which this macro does not have yet. The figure is
printed in every run. It grew from 2.64 uA (schematic periphery) to 2.87 uA, mostly by the
TM_NOASSIST hold devices, which see VDD across them while the wordlines are low (about 14 nA a row).
The average current grew from 63.7 uA to 88.0 uA with the drawn periphery's wiring.

## Self-test controller

march_bist runs March C- (⇕w0, ⇑r0w1, ⇑r1w0, ⇓r0w1, ⇓r1w0, ⇕r0) over the 16 words, first on a
solid background (all zeros) and then on a checkerboard (16'h5555 and 16'hAAAA in alternate
words). A run takes 320 accesses and ends 323 cycles after start.

| port | direction | function |
|---|---|---|
| clk | input | the macro's CLK; the controller and the macro share it |
| rst_n | input | asynchronous reset, active low; every output is defined while it is asserted |
| start | input | starts a run from idle or after done |
| mode | input | taken at start; 1 sets TM_NOASSIST for the whole run |
| done | output | asserted at the end of a run until the next start |
| pass | output | asserted with done when no read failed |
| fail_count[7:0] | output | failing reads (any bit wrong), saturating at 255 |
| CE, WE, A[3:0], DIN[15:0], TM_NOASSIST | output | to the macro, changed just after the rising edge |
| DOUT[15:0] | input | from the macro, compared at the rising edge after each read |

To screen a part, run the controller once with mode 0 and once with mode 1. A part that passes
with mode 0 and fails with mode 1 has a cell that writes only with the boost.

| figure | limit | value | source |
|---|---|---|---|
| fail count on a healthy array, assist on | 0 | 0 | bist bench, on the model at tt |
| fail count on a healthy array, TM_NOASSIST set | 0 | 0 | bist bench, on the model at tt |
| wrong verdicts of the self-checking bench | 0 | 0 | bist bench, on the model at tt |
| unknown outputs from reset on | 0 | 0 | reset test, Icarus |

`make march` runs the same self-checking bench on the model in seconds, with the block figures of a
recorded bist run (tests/cases/bist/params.f), and fails when the bench does.

The bist bench repeats the wordline (whole extracted macro) and sa simulations at tt and places its weak cells from that run's
alpha and read peak. It checks that a cell whose write trip level lies at VDD + alpha/2 is flagged
with TM_NOASSIST set and passed with assist, that a cell disturbed below the read peak is flagged
in both modes, and that stuck-at and coupling faults planted in the model's array are caught. A
monitor compares every access with a reference March C- sequence.

The controller closes in the kit's stock OpenROAD flow (flow/run.tcl), routed and timed at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners with a 5 % derate. The flow's
own LVS step fails as installed and is not run.

| figure | limit | value |
|---|---|---|
| clock period | at most 50 ns | 50 ns |
| derate | at least 5 % | 5 % |
| setup slack, slow and fast | at least 0 ns | 37.84 ns, 39.09 ns |
| hold slack, slow and fast | at least 0 ns | 0.377 ns, 0.156 ns |
| detailed-route violations | 0 | 0 |

## Real-number model

model/sram16x16.sv has the macro's pins (VDD and VSS as real inputs) and the parameters below.
Their defaults are the tt figures of the wordline bench (on the whole extracted macro, whose drawn
periphery sets the timing) and the sa bench, as listed, so the model as delivered stands for the
macro at typical. For another corner, override them with that corner's figures. The model bench
and the bist bench do so with the figures of their own block runs at their corner.

| parameter | meaning | tt value and default |
|---|---|---|
| T_SAE_NS | CLK rise to SAE | 2.033 |
| T_SENSE_RISE_NS, T_SENSE_FALL_NS | SAE to DOUT at zero load | 0.446, 0.491 |
| R_OUT_RISE_KOHM, R_OUT_FALL_KOHM | DOUT drive, from two loads | 1.60, 1.93 |
| C_LOAD_FF | DOUT load of the instance | 12.3 (10 fF and one sg13g2_buf_1 input) |
| ALPHA_MV | write boost above VDD, the smaller of rows 0 and 1 | 97.5 |
| READ_PEAK_RATIO, READ_LOW_RATIO | read peak and lowered level over VDD | 0.997, 0.204 |
| DIP_MV | dip below ground | 69.9 |
| T_WL_NS | CLK rise to WL | 1.232 |

Its access time is t_access = T_SAE + T_SENSE + R_OUT · C_LOAD, for each direction of each DOUT
bit. Each cell has a write trip level and a read disturb level (trip_v and disturb_v, in volts,
set with the task set_cell). A cell writes only if the write's wordline level reaches its trip
level. Every read starts at full height in both modes, so a cell flips when the read peak reaches
its disturb level, whatever the mode. With TM_NOASSIST the wordline then stays at VDD, and the
model compares the higher of the two. Healthy cells trip at 0.6 V and have a disturb level of
2 V, which no wordline reaches. DOUT is unknown until the first read, as is the array.

| figure | limit | value | source |
|---|---|---|---|
| model access time against a short read of the transistor macro | at most 15 % | 1.76 % | model bench at tt |
| the same for the model as delivered, with no override | at most 15 % | 1.76 % | model bench at tt, CI run of d750520 |

In those runs the model gave 2.499 and 2.548 ns rising and falling, as delivered too, and the
extracted macro 2.541 and 2.594 ns.

## Layout

The whole macro is drawn in Magic and is 181.20 um by 157.16 um (28477 um²). The 16 rows of 16
bitcells sit in the middle, each row's driver at its left (even rows) or right (odd rows) end with
its last decode gates beside it, the column periphery and the even columns' amplifiers below, the
odd columns' amplifiers above, and the control block in the lower left corner. The macro has no
DRC error in the kit's deck and matches its schematic in LVS with 3504 devices and 42 ports, and
so does every leaf that can stand alone. Its LEF abstract (build/layout/sram16x16.lef) passes
signoff's LEF check: the pins on their metal at the edge, every other shape under an obstruction.

![drawn macro](macro_layout.png)

| pin | layer | edge |
|---|---|---|
| CLK, CE, WE, A0 to A3, TM_NOASSIST | Metal3 | left |
| DIN0 to DIN15 | Metal4 | bottom |
| DOUT0, 2, .. 14 | Metal2 | bottom |
| DOUT1, 3, .. 15 | Metal2 | top |
| VDD, VSS | Metal5 | the bottom sides of the supply rings |

The array's VDD (VDDA), the wordline drivers' (VDDW) and the rest of the periphery's but the input
latches (VDDP) are separate rails and wells, each joined to VDD at straps of its own, for a
later retention mode. The IR drop in a read at tt is 10.1 mV at the far driver and 18.6 mV at the
far amplifier, on a resistance extraction (doc/irdrop.md); CI's benches run from an ideal supply.

The core (row 0's driver and bitcells and column 0's amplifier) is also drawn on its own and judged
in signoff/core.toml. The bitcell is 3.60 um by 3.20 um (11.52 um²) and point-symmetric.

![drawn core](core_layout.png)

## Open items

The standby stretch row is printed as unmet (2.87 uA against 1 uA at ff_hot). Nothing else is
open. The own rule rows tie_distance and wide_metal_space run on the flat core and macro in
signoff/sram16x16.toml and are met (the farthest N+ area is 17.5 um from a substrate tie).
