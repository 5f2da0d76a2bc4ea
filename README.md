# sram16x16

sram16x16 is a 16-word by 16-bit single-port SRAM macro in IHP SG13G2, built from sg13_lv
transistors on one supply of 1.08 to 1.32 V, for -20 to 85 C and a 20 MHz clock. It is the
line-statistics buffer of an image-sensor chip. Every row has a multi-level wordline driver after
"Multi-level wordline driver for robust SRAM design in nano-scale CMOS technology" (Moradi et al.,
Microelectronics Journal 45, 2014), Section 4: the wordline is boosted above VDD on a write,
starts near VDD and is then lowered below VDD/2 on a read, and dips briefly below ground when the
access ends. The static pin TM_NOASSIST holds every accessed wordline at plain VDD, so that a
tester can screen cells that pass only with assist.

```
          A[3:0] CE WE DIN[15:0]        CLK                TM_NOASSIST (static)
                  |                      |                       |
           +------v------+  LOPEN  +-----v--------+              |
           | in_latch x22|<--------| ctrl         |<-------------+
           +------+------+         | delay chains |--> PCH_B WLEN WDEN SAE WR NA
                  | A_L WE_L CE_L  +--------------+
           +------v------+
           | dec4to16    |--WLIN[r]--> mlwd[r] --WL[r]--> 16 bitcells of row r
           +-------------+               ^ cap_cmim boost       |      |
                                                             BL[c]  BLB[c]
           D_L[c] --> wrdrv[c] ----------------------------------+      |
                      precharge[c] ------------------------------+      |
                      sa[c] (StrongARM + SR latch) <------------+------+--> DOUT[c]
```

The whole macro is drawn in Magic, and every bench simulates drawn cells: the array, power,
wordline and model benches the capacitance extraction of the whole macro, the snm bench the drawn
bitcell under the drawn core's driver, and the sa bench the drawn amplifier. Row 0's driver, its
16 bitcells and column 0's sense amplifier also form the core, which is judged on its own. No
block is a feedback amplifier or self-biased (there is no bias generator, reference or op-amp), so
no stability or start-up row applies.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row with its figure, corner and
source, with the pins, timing and plots. All of it comes from one CI run on a clean clone of
commit a59c502 (`bash .ci/run` with an empty HOME, started 2026-12-25 06:28 UTC). It took 2932 s
on 8 cores and ended SIGNOFF PASS for signoff/sram16x16.toml, signoff/core.toml and
signoff/macro.toml.

| part | rows | simulated | result |
|---|---|---|---|
| array | pattern_tt, pattern, pattern_bits, access, bl_split, dout_hold | the whole extracted macro, two halves side by side | met at all five corners; access 3.59 ns at worst (ss_cold), split at least 702 mV |
| wordline levels | alpha, hold_dip, read_low, noassist, assist_data, noassist_data, read_data, boost_end, sae_before_lopen | the whole extracted macro, rows 0 (driver at the left) and 1 (at the right) | met at all five corners; alpha 82.9 to 112.0 mV, TM_NOASSIST at most 3.0 mV from VDD, boost 61.1 mV at the end of a write at worst |
| core alone | alpha_core | the drawn core with the periphery as schematic gates | 85.2 to 114.4 mV |
| bitcell | rsnm_low, rsnm_vdd, rsnm_gain | the drawn bitcell (bitcell_probe) under the drawn core's driver, 100 samples | 431 mV, 175 mV and 1.95 at worst |
| sense amplifier | sa_offset, sa_sense | the drawn amplifier, 100 samples for the offset | 5.38 mV sigma; no wrong decision, in the macro's own configuration too |
| power | idd, idd_macro, standby | the whole extracted macro | idd 88.0 uA; standby 2.87 uA against 1 uA, a stretch row printed as unmet |
| real-number model | model_access, model_access_delivered | the model with the block figures of its corner, and as it ships with no override, against a read of the whole extracted macro | 1.76 % and 1.76 % at tt (the second from the run of d750520) |
| self-test controller | march_assist, march_noassist, bist_bench, bist_reset | the controller on the model | 0 fails, 0 wrong verdicts, 0 unknown outputs |
| stock flow of the controller | flow_period, flow_derate, flow slacks, flow_route | the routed controller | 50 ns, 5 %, slack at least 0.156 ns (hold, fast), 0 violations |
| drawn macro | DRC, LVS, LEF | the macro and every leaf that stands alone | no error; 3504 devices and 42 ports match; the LEF passes |
| drawn core | DRC, LVS | the core | no error |
| own rule rows | tie_distance, wide_metal_space | the flat core and macro | 0 and 0; farthest N+ area 17.5 um from a tie |

The "about" texts that signoff prints for the locked rows ("extracted core", "schematic") were
written before the macro was drawn; the column "simulated" above says what each row ran on, and
every transistor row prints as met rather than met on the schematic.

The array bench runs its checkerboard half and its inverse half as two ngspice runs side by side
(benches/array.tcl). Each half starts with every cell holding the other half's pattern by .ic,
reads row 15 before its writes, so that DOUT holds a known word through them, and ends with a
CE-low cycle. Every write therefore flips its cell, which the single run before did only for the
inverse pattern. The command checks each deck's .ic against its plan before it starts, and prints
nothing unless 512 pattern bits and 272 DOUT hold checks were judged and 512 flips were planned.
Both halves judged 512 pattern bits, 32 pre-read bits and 544 hold checks at every corner.

The five planted faults were caught in that run. Each runs on a short bench, beside the array
benches rather than after them:

| fault | patch | caught by |
|---|---|---|
| sense-amplifier inputs crossed, in the schematic and the layout alike | tests/faults/sa_inputs_crossed.patch | sa_sense in the macro configuration, 4 wrong decisions at every corner |
| the driver's CUTOFF and SHAPE taps wired the wrong way round, in the schematic and the layout alike | tests/faults/mlwd_taps_swapped.patch | alpha_core in the core configuration, 0.8 to 7.0 mV against the 50 mV minimum at all five corners |
| first descending March C- element run ascending | tests/faults/march_down_order_lost.patch | `make march`, the self-checking bench on the model alone (1755 wrong verdicts) |
| tie strip left out of row 0 | tests/faults/tie_strip_left_out.patch | the kit's DRC (LU.a), core configuration |
| VDDW left out of the map that joins each domain to VDD | tests/faults/vddw_straps_left_out.patch | LVS of the macro configuration |

The swapped taps move alpha, a parameter of the real-number model: TG1 then opens on the later
tap, so BST rises while TG1 still holds the wordline at WLIN and the boost drains away. The fault
misses its row by at least 43 mV, where the SAE-driver fault that it replaces missed model_access by
0.64 % and reran the whole macro. `make march` runs March C- on the model with the block figures of
a recorded bist run (tests/cases/bist/params.f) in seconds, where the bist bench repeats the
wordline simulation of the whole macro first.

Nothing stands in signoff/pending. The standby stretch row is printed as unmet.

A clean-clone CI run of commit d750520, started 2026-12-25 16:41 UTC on the machine that CI now
runs on, ended SIGNOFF PASS for the three configurations in 4805 s. Every row that the run of
a59c502 judged gave the same figure, to the digits that this README and the datasheet give. The new
row model_access_delivered, the model as it ships against the same read of the extracted macro,
gave 1.76 % at tt.

### Against the run on 92b61c0

Every row's figure is within the stated tolerance (doc/tolerance.md) of its value in the CI run on
92b61c0. A clean-clone CI run of commit 2202482 (the same circuits and layout), started 2026-12-25
03:10 UTC on this machine, gave those figures again, and the table compares with it.

| row | 2202482 (as 92b61c0) | a59c502 | change |
|---|---|---|---|
| access, worst (ss_cold) | 3.583 ns | 3.590 ns | +0.20 % |
| bl_split, least (ss_cold) | 695.1 mV | 701.6 mV | +0.93 % |
| pattern, dout_hold, pattern_bits | 0, 0, 512 | 0, 0, 512 | none |
| alpha | 82.88 to 112.0 mV | 82.88 to 112.0 mV | none |
| hold_dip | 56.44 to 83.24 mV | 56.44 to 83.24 mV | none |
| read_low | 0.2485 | 0.2485 | none |
| noassist | 3.0 mV | 3.0 mV | none |
| rsnm_low, rsnm_vdd | 431.0, 175.3 mV | 431.0, 175.2 mV | -0.01 %, -0.02 % |
| rsnm_gain | 1.954 | 1.954 | +0.02 % |
| sa_offset | 5.38 mV | 5.38 mV | none |
| idd, idd_macro, standby | 87.98, 87.98, 2.87 uA | 87.98, 87.98, 2.87 uA | none |
| model_access | 1.76 % | 1.76 % | none |
| alpha_core | 85.17 to 114.4 mV | 85.17 to 114.4 mV | none |
| logic, flow and rule rows | as listed above | the same | none |

The access time and the split move with the array bench's reltol of 2.5e-4. The snm figures move
with its coarser steps. The other rows come from benches that were not changed.

### Timing at tt

Times are from CLK rising (or falling) through 50 % at the CLK pin, from the same run's wordline
and sa benches. Every ordering that the macro needs holds at all five corners.

| event | tt |
|---|---|
| WL at 50 % after CLK rises | 1.23 ns |
| SAE at 50 % after CLK rises | 2.03 ns |
| DOUT after SAE, rising and falling (sa bench) | 0.47 ns, 0.51 ns |
| DOUT after CLK rises (array bench) | 2.60 ns |
| SAE low before LOPEN high after CLK falls | 1.18 ns |

The drawn periphery first made every access about 1.2 ns slower than the schematic's, because the
delay chain's wire loads set its stage delay; doc/failures.md gives the fix.

### Crossings and tolerance

The wordline (whole macro), sa and snm benches also pass at seven crossings of process, supply,
temperature and boost capacitor outside the five corners (doc/crossings.md, `make crossings` on
the tree of commit b51be20). The wordline's distance from VDD with TM_NOASSIST set is at most
2.92 mV there, and 2.43 mV at ff, 1.08 V, 85 C, where the extracted core alone gave 25.4 mV before
the driver gained its hold device. The slowest access there is 4.03 ns, at ss, 1.08 V, 85 C.

The array bench runs at reltol 2.5e-4, the loosest setting tried at which every figure it prints
stays within 1 % of its value at the shared 1e-4 at all five corners (doc/tolerance.md). The
wordline and power benches moved figures beyond that at looser settings and keep the shared
options. The core-only bench runs at reltol 3e-5, because its hold dip was not settled at 1e-4.

### IR drop and CI time

IR drop is measured outside CI by `make irdrop` (doc/irdrop.md): 10.1 mV at the far driver and
18.6 mV at the far amplifier in a read at tt on commit e671616, against the plan's 10 mV target, down from
37.3 and 58.1 mV before the supply network was reworked.

| CI run | commit | wall time on 8 cores | array bench a corner |
|---|---|---|---|
| schematic macro with the extracted core | 9597b06 | 3285 s | 46 to 49 min |
| whole extracted macro | 92b61c0 | 5401 s | 69 to 72 min |
| the same, clean clone on this machine, CPU sampled | 2202482 | 4699 s | 61 to 62 min, 57 to 59 CPU min |
| two array halves side by side at reltol 2.5e-4, faults on short benches | a59c502 | 2932 s | 38 to 39 min, 39 to 41 CPU min |
| the model also read as it ships, every time limit doubled, on a slower machine | d750520 | 4805 s | 65 to 67 min, 67 to 70 CPU min |

CI samples every process's CPU time once a second beside the run and prints the table below at its
end. The CPU minutes of each bench add up its runs, the longest run is one corner or sample, and
the column "from and to" gives when the part started and ended in the run of a59c502, in minutes
from the start of the run.

| part | CPU min on 2202482 | longest run | CPU min on a59c502 | longest run | from and to, a59c502 | CPU min on d750520 | longest run |
|---|---|---|---|---|---|---|---|
| array | 288.9 | 62.3 | 202.0 | 38.6 | 0.6 to 39.2 | 344.5 | 67.3 |
| wordline (core bench of sram16x16) | 39.3 | 8.3 | 33.2 | 9.3 | 32.9 to 45.6 | 45.8 | 13.4 |
| sa | 34.5 | 0.4 | 29.3 | 0.7 | 17.0 to 43.9 | 44.8 | 1.1 |
| snm | 65.2 | 0.4 | 20.0 | 0.2 | 0.3 to 17.0 | 41.6 | 0.4 |
| core-only bench (core configuration) | 17.6 | 6.3 | 15.7 | 7.8 | 0.3 to 8.1 | 28.5 | 14.6 |
| power, sram16x16 and macro | 24.9 | 11.9 | 21.3 | 16.6 | 0.7 to 46.5 | 31.2 | 30.3 |
| model | 11.8 | 11.9 | 10.4 | 7.3 | 39.3 to 46.6 | 13.0 | 9.1 |
| bist | 8.1 | 8.2 | 6.9 | 6.7 | 42.1 to 48.9 | 8.8 | 8.9 |
| flow | 1.1 | 1.5 | 1.1 | 1.7 | 42.2 to 43.8 | 1.1 | 2.2 |
| sa in the macro configuration | none | | 1.4 | 0.8 | 0.3 to 1.1 | 2.8 | 1.6 |
| DRC, LVS and extraction of the three configurations | 1.4 | 0.7 | 1.0 | 0.7 | 0.2 to 1.0 | 2.5 | 1.6 |
| fault sae_driver_undersized (model bench) | 11.7 | 11.9 | removed | | | | |
| fault mlwd_taps_swapped (core-only bench) | none | | 14.8 | 11.9 | 8.1 to 20.0 | 28.5 | 24.1 |
| fault march_down_order_lost | 7.8 (bist bench) | 8.0 | under 0.1 (`make march`) | | 48.9 | under 0.1 (`make march`) | |
| fault sa_inputs_crossed | 1.6 | 1.1 | 1.4 | 1.3 | 17.2 to 18.6 | 2.8 | 2.6 |
| faults tie_strip_left_out and vddw_straps_left_out | 0.7 | 0.4 | 0.7 | 0.6 | 8.1 to 17.9 | 1.5 | 1.4 |
| all, with the build and own tests | 515.6 | | 359.9 | | 0 to 48.9 | 599.2 | |

The total CPU time binds the wall time now. 359.9 CPU minutes on 8 cores take at least 45 min
even when packed perfectly, and the run took 48.9 min: the array halves ended at 39.2 min, and the
wordline, power, model and bist runs that signoff starts after the snm and sa samples (in the order
of the rows) ended at 48.9 min with fewer runs than cores. The array's ten runs are 56 % of the
work; at reltol 1e-4 they would add about 80 CPU minutes. The run stays over the 45 min aim on this
machine, so the next cut has to take CPU time away, not pack it better. Sharing the cores costs
little: the checkerboard half at tt, rerun alone by hand from that run's deck, took 1164 s of CPU
against about 20 min in CI. Each bench's time limit
(`minutes` in its [[bench]]) is about 1.5 times its longest run in the run of a59c502.

The machine that CI now runs on is slower. The same decks took 599.2 CPU minutes in the run of
d750520, 1.66 times as many, and 80.1 min of wall time. The array's ten runs took 344.5 CPU
minutes, and their longest corner 67.3 min of wall time, over its limit of 60. The core-only
bench's longest run took 14.6 min (limit 12) and the macro configuration's power bench 30.3 min
(limit 25). Each configuration therefore sets patience 2, which doubles every time limit
and keeps the minutes as measured. The run stays under the 120 min hard limit and over the 45 min
aim.

## Layout of the macro

`make layout` draws the core and then the whole macro in Magic into build/layout/: the databases,
a GDS of each, a flat CIF of each for the own rule script, and the macro's LEF abstract
(build/layout/sram16x16.lef, from Magic's `lef write -hide -pinonly`). layout/macro.tcl sources one
script for each leaf and block and joins four blocks with hand-placed wires. The blocks are:

| block | script | contents |
|---|---|---|
| array16 | layout/array16.tcl | 16 rows mirrored in pairs; even rows' drivers at the left, odd rows' at the right, each with its nand3_1 and inv_8 beside it; bus channels on Metal4 outside the gates; a cross channel of Metal3 tracks under the array |
| columns | layout/columns.tcl | precharge, write driver and data latch of every column at the 3.60 um pitch, and the even columns' amplifiers under them |
| sa_top | layout/sa_top.tcl | the odd columns' amplifiers above the array, turned 180 degrees |
| periphery | layout/periphery.tcl | ctrl, the address complements and predecoders, and the latches of CE, WE and the address, in the lower left corner |

The leaves are drawn once each: the bitcell and its row, the driver and the amplifier (the core's),
precharge, wrdrv and in_latch at the column pitch, and the gates inv_1, inv_4, inv_8, inv_16,
nand2_1, nand2_4, nand3_1, nor2_1 and dly_1 (layout/gates.tcl), 6.40 um high with the driver's
rails. layout/draw.tcl holds the drawing primitives that the new scripts share.

![drawn macro](doc/macro_layout.png)

| part | budget | drawn |
|---|---|---|
| array | 16 × 3.20 um high, 59.40 um wide | 51.20 um by 59.40 um; the tie strips line up in three columns |
| drivers | each side at most 60 um wide with its gates | left 58.95 um, right 57.05 um (bus, nand3_1 2.50 um, inv_8 3.05 um, mlwd 43.00 um, 1.50 um to the row) |
| columns | at the column pitch, amplifiers 7.20 um wide | precharge 3.60 × 3.20 um, wrdrv 3.60 × 5.75 um, in_latch 3.60 × 9.30 um; the columns block 66.4 × 55.3 um |
| ctrl, predecoders, address latches | reported | the periphery block, 33.80 × 28.50 um |
| wires | control lines on Metal3 and Metal4, VDD and VSS straps on Metal4 and Metal5 | as planned; IR drop in doc/irdrop.md |
| pins | on metal at the edge | 42 pins: CLK, CE, WE, A0 to A3 and TM_NOASSIST on Metal3 at the left; DIN on Metal4 and the even DOUTs on Metal2 at the bottom; the odd DOUTs on Metal2 at the top; VDD and VSS on the ring's bottom Metal5 side |
| area | about 0.02 mm² expected | 181.20 by 157.16 um, 28477 um² (sram16x16.area_um2) |

The driver and row gap is 1.50 um rather than about 1 um, so that the driver's n-well (VDDW) keeps
the kit's 1.80 um from the row's (VDDA). Each corner that the blocks leave beside the array is
empty but for the periphery's, so the area is about 40 % over the first estimate.

Supplies. The array's VDD (VDDA: the rows' VDD rails, their n-wells and well ties), the wordline
side (VDDW: drivers and row gates) and the rest of the periphery but the input latches (VDDP) are
drawn apart, each with its own rails and n-wells, and each joins the VDD stripes only through via4
at its own Metal4 straps (join_straps in layout/macro.tcl). The 22 input latches sit on plain VDD.
All of them are one net VDD in the schematic and LVS. An extraction of the macro with those joints
left out gave seven separate n-well nets, one for each domain of each block, so no domain touches
another inside a block (doc/design_review.rst, MR-1). The cells' ground stays on VSS with the
substrate ties. A VDD ring drawn on Metal4 and Metal5 together and a VSS ring with Metal4 sides and
Metal5 top and bottom run
around the blocks, with Metal5 stripes across the macro at the drivers' shared rails (clear of
every boost capacitor) and over the periphery.

Every net that a bench probes is labelled in the top cell: rows 0 and 1's WL, CUTOFF, SHAPE and
BST, the Q and QB of the first cell of rows 0 and 1, SAE, PCH_B, WDEN, LOPEN, every bitline and
every DOUT.

## Layout of the core

layout/core.tcl draws the core from the same leaf scripts: row 0's driver and cells and column 0's
amplifier, joined by hand-placed wires. Every port is labelled on metal in the top cell, and the
probed nets (CUTOFF, SHAPE, BST, and Q and QB of each cell) are labelled in their blocks.

![drawn core](doc/core_layout.png)

| part | budget | drawn |
|---|---|---|
| bitcell | at most 12 um², point-symmetric, logic rules | 3.60 um by 3.20 um, 11.52 um² |
| row | every N+ area within 20 um of a substrate tie (LU.b) | tie strips 0.60 um wide at both ends and between columns 7 and 8; farthest N+ 17.5 um from a tie, in the core and in the macro |
| mlwd | at most two row pitches high (6.40 um) and 60 um wide | 43.00 um by 6.40 um |
| sa | at most two column pitches wide (7.20 um) | 7.20 um by 36.0 um |
| core | reported | 4457 um² bounding box (core.area_um2) |

The bitcell is point-symmetric about its centre, because a cell mirrored about its vertical axis
would short Q to QB. Odd columns are flipped, and every cell has the same neighbours but at the tie
strips. In the sense amplifier the input pair and the PMOS latch pair are each one interdigitated
ABBA row with a dummy finger at each end. The NMOS latch pair shares no net, so each of its fingers
is an island of its own, in ABBA order with dummy islands. Dummies sit on the net beside them so
that LVS drops them, and the other side of the amplifier carries copies of their load.

The driver grew from 34.10 to 43.00 um for the hold device that keeps the wordline at VDD with
TM_NOASSIST set, and Cb from 1.6 to 1.85 um square (5.4 fF) to keep the boost with that device's
load (doc/failures.md). Cb is drawn from its layers, because Magic's cap_cmim generator will not
draw under 2 um.

The bitcell has no ties of its own, so it cannot be extracted alone. The snm bench therefore takes
its butterflies from bitcell_probe (layout/bitcell_probe.tcl): the drawn bitcell beside its row's
own tie strip, with Q and QB brought out as ports, which is column 0 of the row.

## Use

| command | what it does |
|---|---|
| `make` | the short table at tt: two words written and read back in each mode on the whole extracted macro (the wordline bench), with the read errors, access time, alpha, read level, dip and TM_NOASSIST distance, on one core in about 7 min (419 s from a clean clone, with the netlists, layout and extraction) |
| `make array` | the whole checkerboard and inverse pattern on the extracted macro at tt, both halves side by side on two cores, in about 20 min |
| `make layout` | draws the core and the macro in Magic into build/layout/, with the macro's LEF |
| `make rules` | times layout/rules.tcl (LU.b and the wide-metal spacing) on the flat core and macro |
| `make test` | what CI runs: generated files against their scripts, the project's own tests, then `signoff run` on every configuration in signoff/, side by side |
| `make crossings` | the wordline (whole macro), sa and snm benches at the seven crossings of signoff/runs/crossings.toml |
| `make tolerance` | the array bench at its own reltol and at the shared one and the snm bench at its own steps and finer ones at the five corners, and the core-only bench at tt at its own reltol and at 1e-5 (doc/tolerance.md, about 90 min on 8 cores; fails when a figure is outside its tolerance) |
| `make march` | March C- on the model with the block figures of tests/cases/bist/params.f, in seconds; fails when the self-checking bench does |
| `make irdrop` | the IR drop at the far driver and amplifier on a resistance extraction, one read at tt (about 10 min) |
| `make doc/core_layout.png`, `make doc/macro_layout.png` | the pictures of the drawn core and macro, with KLayout |
| `make sa_pair` | the amplifier's offset with mismatch on its input pair alone |
| `make plots` | the datasheet's plots from a whole sign-off run (RUN=build/signoff/sram16x16) |
| `tclsh flow/run.tcl` | the stock flow of the controller into build/flow/, with its slacks and route violations |

CI (`.ci/run`) installs what the machine image lacks and calls `make test`. Beside it, the sampler
.ci/cpu_sample.tcl reads every process's CPU time from /proc once a second, and .ci/cpu_table.tcl
prints the CPU and wall minutes of each bench, check and fault when the run ends.

The project needs `signoff`, the sign-off command installed on the machine, and judges nothing
that it checks. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, with its reason.

## Pins

The pins, their timing and the self-test controller's ports are in the datasheet. The input
latches are transparent only while CLK is low and precharge is on. With a CLK edge as fast as the
benches' (a 0.1 ns ramp through 200 Ohm), you may change the inputs 0.3 ns after the rising edge.
A slower CLK edge needs a longer hold: 0.3 ns fails at the slow corner when CLK comes from a weak
buffer. Buses are written as separate pins (A0, DIN0, ...) in SPICE and the LEF, because ngspice
node names do not take brackets, and as vectors in the model and the controller.

## Files

| folder | contents |
|---|---|
| cells/ | xschem leaf cells, each size with its reason beside the device |
| netlist/ | SPICE levels: ctrl (hand-written); row, core, dec4to16, bitcell_probe, the macro's blocks (array16, columns, sa_top, periphery) and the macro, typed out by netlist/levels.tcl |
| layout/ | Magic scripts of every leaf and block, of the core and of the macro, the shared drawing primitives, the own rule script, the IR-drop extraction and the picture script |
| benches/ | ngspice benches power, wordline (the whole macro's wordlines), core (the core alone), snm, sa and irdrop, the two halves of the array bench (typed out by benches/array_gen.tcl), the command benches array, model, bist and reset, the short table and the tolerance comparison |
| model/ | the real-number SystemVerilog model of the macro |
| rtl/ | the March C- self-test controller |
| tb/ | Icarus testbenches: March C- on the model, the reset test, the model's short read |
| flow/ | the stock ORFS flow of the controller and its timing at the slow and fast corners |
| signoff/ | the limits copies; the configurations of the macro's rows, of the core and of the drawn macro; their shared parts, the crossing and tolerance configurations and the pending list |
| tests/ | tests of the project's own measurement code (runner tests/run.tcl), their cases, and the planted faults |
| doc/ | datasheet and its plots (made by doc/plots.tcl), design review table, design failures, crossing runs, simulator tolerance, IR drop and the layout pictures |
| .ci/ | the CI entry, the CPU sampler and the CPU table |
