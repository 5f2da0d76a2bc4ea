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

Row 0's driver, its 16 bitcells and column 0's sense amplifier form the core. It is drawn in Magic
and extracted, and every bench that holds it (array, power and core) simulates its extraction
inside the otherwise schematic macro. No block is a feedback amplifier or self-biased (there is no
bias generator, reference or op-amp), so no stability or start-up row applies.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row with its figure, corner and
source, with the pins, timing and plots. All of it comes from one CI run on a clean clone of
commit 9597b06 (`bash .ci/run` with an empty HOME, started 2026-12-24 07:29 UTC). It took 3285 s
on 8 cores and ended SIGNOFF PASS for signoff/sram16x16.toml and SIGNOFF OPEN for
signoff/core.toml.

| part | rows | result |
|---|---|---|
| array on transistors, extracted core | pattern_tt, pattern, pattern_bits, access, bl_split, dout_hold | met at all five corners; access 3.03 ns at worst (ss_cold) |
| wordline levels, extracted core | alpha, alpha_core, hold_dip, read_low, noassist, assist_data, noassist_data, sae_before_lopen | met at all five corners |
| bitcell and sense amplifier, schematic | rsnm_low, rsnm_vdd, rsnm_gain, sa_offset, sa_sense | met |
| power, extracted core | idd, standby | idd met (63.7 uA); standby 2.64 uA against 1 uA, a stretch row printed as unmet |
| real-number model | model_access | 4.37 % at tt |
| self-test controller | march_assist, march_noassist, bist_bench, bist_reset | 0 fails, 0 wrong verdicts, 0 unknown outputs |
| stock flow of the controller | flow_period, flow_derate, flow slacks, flow_route | 50 ns, 5 %, slack at least 0.156 ns (hold, fast), 0 violations |
| drawn core | DRC, LVS | no error; 173 devices and 40 ports match |
| own rule rows | tie_distance, wide_metal_space | 0 in `make rules`; open in signoff as "tool:" rows |

The four planted faults were caught in that run:

| fault | patch | caught by |
|---|---|---|
| sense-amplifier inputs crossed | tests/faults/sa_inputs_crossed.patch | sa_sense, 4 wrong decisions at every corner |
| tie strip left out of row 0 | tests/faults/tie_strip_left_out.patch | the kit's DRC (LU.a), core configuration |
| SAE driver's last stage inv_1 instead of inv_16 | tests/faults/sae_driver_undersized.patch | model_access, 15.85 % at tt |
| first descending March C- element run ascending | tests/faults/march_down_order_lost.patch | bist_bench, 1755 wrong verdicts |

The undersized SAE driver moves the model's CLK-to-SAE figure by 0.5 ns, and its slow edge also
slows the amplifiers in the macro, which the sa bench does not see. The catch is narrow (15.85 %
against 15 %), but the run is deterministic.

signoff refuses the rules bench, because a command bench must read the extracted netlist and the
rule script reads the drawn layout. Its two rows stand in signoff/pending with a reason starting
"tool:", and `make rules`, which CI runs, holds both at zero. Nothing else is pending. The array
runs, 46 to 49 min each with one ngspice thread, set CI's wall time and keep it from the 30 min
aim.

### Timing at tt

Times are from CLK rising (or falling) through 50 % at the CLK pin, from the same run's core and
sa benches. Every ordering that the macro needs holds at all five corners.

| event | tt |
|---|---|
| WL at 50 % after CLK rises | 0.91 ns |
| SAE at 50 % after CLK rises | 1.70 ns |
| DOUT after SAE, rising and falling (sa bench) | 0.35 ns, 0.40 ns |
| WL below 0.1 V after CLK falls | 0.88 ns |
| WDEN low after CLK falls | 1.09 ns |
| LOPEN high (latches reopen) after CLK falls | 1.43 ns |
| SAE low before LOPEN high | 1.12 ns |

### Crossings and tolerance

The short benches also pass at seven crossings of process, supply, temperature and boost
capacitor outside the five corners (doc/crossings.md, `make crossings` on commit c1bd315). The
closest figure there is the wordline's distance from VDD with TM_NOASSIST set, 25.4 mV against
30 mV at ff, 1.08 V and 85 C.

The core bench runs at reltol 3e-5 because the hold dip was not settled at 1e-4. `make tolerance`
on the tree of commit a20339b reran it at 1e-5 at tt, and alpha moved 0.00 %, the dip 1.10 % and the access
time 0.08 %.

## Layout of the core

`make layout` runs layout/core.tcl in Magic, which sources one script for each block
(layout/bitcell.tcl, mlwd.tcl and sa.tcl) and joins them with hand-placed wires. It writes the
database, a GDS and a flat CIF to build/layout/. Every port is labelled on metal in the top cell,
and the probed nets (CUTOFF, SHAPE, BST, and Q and QB of each cell) are labelled in their blocks.

![drawn core](doc/core_layout.png)

| part | budget | drawn |
|---|---|---|
| bitcell | at most 12 um², point-symmetric, logic rules | 3.60 um by 3.20 um, 11.52 um² |
| row | every N+ area within 20 um of a substrate tie (LU.b) | tie strips 0.60 um wide at both ends and between columns 7 and 8; farthest N+ 17.5 um from a tie |
| mlwd | at most two row pitches high (6.40 um) and 60 um wide | 34.10 um by 6.40 um |
| sa | at most two column pitches wide (7.20 um) | 7.20 um by 36.0 um |
| core | reported | 4073 um² bounding box (core.area_um2) |

The bitcell is point-symmetric about its centre, because a cell mirrored about its vertical axis
would short Q to QB. Odd columns are flipped, and every cell has the same neighbours but at the tie
strips. In the sense amplifier the input pair and the PMOS latch pair are each one interdigitated
ABBA row with a dummy finger at each end. The NMOS latch pair shares no net, so each of its fingers
is an island of its own, in ABBA order with dummy islands. Dummies sit on the net beside them so
that LVS drops them, and the other side of the amplifier carries copies of their load.

Cb is 1.6 um square (4.1 fF), drawn from its layers because Magic's cap_cmim generator will not draw
under 2 um. The drawn wordline carries about 23 fF of wiring, so Cb grew from the 1.2 um square of
the schematic-only design (doc/failures.md).

## Use

| command | what it does |
|---|---|
| `make` | netlists the cells and levels, then runs the array bench at typical and prints its figures |
| `make layout` | draws the core in Magic into build/layout/ |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn core with layout/rules.tcl |
| `make test` | what CI runs: generated files against their scripts, the project's own tests, `make rules`, then `signoff run` on every configuration in signoff/, side by side |
| `make crossings` | the core, sa and snm benches at the seven crossings of signoff/runs/crossings.toml |
| `make tolerance` | the core bench at tt at its own reltol and at 1e-5, with the change of alpha, dip and access time |
| `make doc/core_layout.png` | the picture of the drawn core, with KLayout |
| `make sa_pair` | the amplifier's offset with mismatch on its input pair alone |
| `make plots` | the datasheet's plots from a whole sign-off run (RUN=build/signoff/sram16x16) |
| `tclsh flow/run.tcl` | the stock flow of the controller into build/flow/, with its slacks and route violations |

CI (`.ci/run`) installs what the machine image lacks and calls `make test`.

The project needs `signoff`, the sign-off command installed on the machine, and judges nothing
that it checks. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, with its reason.

## Pins

The pins, their timing and the self-test controller's ports are in the datasheet. The input
latches are transparent only while CLK is low and precharge is on, so you may change the inputs
0.3 ns after the rising edge. Buses are written as separate pins (A0, DIN0, ...) in SPICE, because
ngspice node names do not take brackets, and as vectors in the model and the controller.

## Files

| folder | contents |
|---|---|
| cells/ | xschem leaf cells, each size with its reason beside the device |
| netlist/ | SPICE levels: ctrl (hand-written); row, core, dec4to16 and the macro, typed out by netlist/levels.tcl |
| layout/ | Magic scripts of the core and its blocks, the own rule script and the picture script |
| benches/ | ngspice benches array, power, core, snm and sa (the array deck is typed out by benches/array_gen.tcl), and the command benches model, bist and reset |
| model/ | the real-number SystemVerilog model of the macro |
| rtl/ | the March C- self-test controller |
| tb/ | Icarus testbenches: March C- on the model, the reset test, the model's short read |
| flow/ | the stock ORFS flow of the controller and its timing at the slow and fast corners |
| signoff/ | the limits copies, the macro's and the core's configurations, their shared parts, the crossing configuration and the pending list |
| tests/ | tests of the project's own measurement code (runner tests/run.tcl), their cases, and the planted faults |
| doc/ | datasheet and its plots (made by doc/plots.tcl), design review table, design failures, crossing runs and the layout picture |
