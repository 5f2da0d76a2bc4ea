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

All figures come from one CI run on a clean clone of commit 15b2cdf (`bash .ci/run` with an empty
HOME, started 2026-12-24 04:49 UTC, verdicts SIGNOFF OPEN for both signoff/sram16x16.toml and
signoff/core.toml). "Extracted core" means that row 0's driver and cells and column 0's amplifier
come from the layout and the rest of the macro from the schematic. "Worst at" is the corner that
gave the worst value over tt, ss_cold, ff_hot, sf_cold and fs_hot.

| row | limit | figure | worst at | from | status |
|---|---|---|---|---|---|
| pattern_tt: read errors, checkerboard and inverse, 256 bits | 0 | 0 | tt | extracted core, array bench | met |
| pattern: the same at every corner | 0 | 0 | all five | extracted core, array bench | met |
| pattern_bits: bits compared in one run | ≥ 512 | 512 | all five | extracted core, array bench | met |
| access: CLK edge to DOUT at 50 % | ≤ 5 ns | 3.03 ns (1.84 ns at ff_hot) | ss_cold | extracted core, array bench | met |
| bl_split: least bitline split at SAE | ≥ 80 mV | 1083 mV | ss_cold | extracted core, array bench | met |
| rsnm_low: read SNM at V_low, mean − 3σ of 100 | ≥ 100 mV | 428 mV | ff_hot | schematic, snm bench | met |
| rsnm_gain: SNM at V_low over SNM at VDD (stretch) | ≥ 1.5 | 1.95 | tt | schematic, snm bench | met |
| sa_offset: offset sigma of 100 | ≤ 10 mV | 7.53 mV | tt | schematic, sa bench | met |
| alpha: write boost above VDD | 50 to 150 mV | 89.1 to 121.0 mV | sf_cold, fs_hot | extracted core, core bench | met |
| hold_dip: dip below ground | 20 to 200 mV | 55.3 to 81.2 mV | ss_cold, fs_hot | extracted core, core bench | met |
| read_low: V_low over VDD | ≤ 0.5 | 0.158 to 0.248 | ff_hot | extracted core, core bench | met |
| noassist: WL distance from VDD with TM_NOASSIST | ≤ 30 mV | 19.2 mV | sf_cold | extracted core, core bench | met |
| idd: average current, write and read alternating | ≤ 150 uA | 63.7 uA | tt | extracted core, power bench | met |
| standby: clock stopped (stretch) | ≤ 1 uA | 2.64 uA | ff_hot | extracted core, power bench | unmet, printed |
| alpha_core: write boost, core configuration | 50 to 150 mV | 89.1 to 121.0 mV | sf_cold, fs_hot | extracted core, core bench | met |
| model_access: model against transistors | ≤ 15 % | none | | model not built | pending |
| march_assist, march_noassist, bist_bench | 0 | none | | controller not built | pending |
| bist_reset | 0 | none | | reset test not built | pending |
| flow_period, flow_derate, flow setup and hold slacks, flow_route | as locked | none | | flow run not built | pending |

The drawn core has zero DRC errors in the kit's KLayout deck and matches its schematic in LVS
(173 devices and 40 ports) in the same run. Both planted faults were caught: a tie strip left out
of row 0 fails the kit's DRC (signoff names LU.a), and crossed sense-amplifier inputs give 4 wrong
decisions of 4 in the sa bench at every corner (sa_sense).

The project adds rows of its own from its design review (doc/design_review.rst):

| row | limit | figure | worst at | from | status |
|---|---|---|---|---|---|
| rsnm_vdd: read SNM with WL at VDD, mean − 3σ of 100 | > 0 mV | 169 mV | fs_hot | schematic, snm bench | met |
| noassist_data: row 0 cells wrong after TM_NOASSIST writes and reads | 0 | 0 | all five | extracted core, core bench | met |
| assist_data: row 0 cells wrong after assisted writes and reads | 0 | 0 | all five | extracted core, core bench | met |
| sae_before_lopen: SAE low to LOPEN high after CLK falls | > 0 ns | 1.00 ns | ff_hot | extracted core, core bench | met |
| dout_hold: DOUT bits lost through writes and a CE-low cycle | 0 | 0 | all five | extracted core, array bench | met |
| sa_sense: wrong decisions at ±80 and ±150 mV splits | 0 | 0 | all five | schematic, sa bench | met |
| tie_distance: N+ areas over 20 um from a substrate tie (LU.b) | 0 | 0, farthest 17.5 um | | drawn core, `make rules` | met; open in signoff (below) |
| wide_metal_space: spacings under the wide-line rules | 0 | 0 | | drawn core, `make rules` | met; open in signoff (below) |

signoff refuses the rules bench, because a command bench must read the extracted netlist and the
rule script reads the drawn layout. Its two rows stand in signoff/pending with a reason starting
"tool:", and `make rules`, which CI runs, holds the same two figures at zero. The model, the
controller, its reset test, its flow and the two faults that come with them are listed there too,
and CI prints the list.

CI took 2981 s (50 min) on 8 cores in that run. Each array run took 46 to 49 min and sets the wall
time, and the core configuration and every other bench ran beside them. The array's one ngspice
thread a corner is what keeps CI from the 30 min aim.

### Timing at tt

Times are from CLK rising (or falling) through 50 % at the CLK pin, from the same run's core and
sa benches. Every ordering that the macro needs holds at all five corners.

| event | tt |
|---|---|
| WL at 50 % after CLK rises | 0.91 ns |
| WL within 5 mV of VDD at cutoff on a write | 0.9 mV above VDD |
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

CI (`.ci/run`) installs what the machine image lacks and calls `make test`.

The project needs `signoff`, the sign-off command installed on the machine, and judges nothing
that it checks. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, with its reason.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input | the rising edge starts an access, the high phase is the access, the low phase precharges |
| CE | input | chip enable, latched at CLK rise; with CE low no wordline rises and DOUT holds |
| WE | input | 1 writes, 0 reads, latched at CLK rise |
| A0 to A3 | input | row address, latched at CLK rise |
| DIN0 to DIN15 | input | write data, latched at CLK rise |
| DOUT0 to DOUT15 | output | read data, valid t_access after CLK rise and held until the next read |
| TM_NOASSIST | input | static test pin; 1 holds every accessed wordline at plain VDD |
| VDD, VSS | supply | one supply for array and periphery, substrate at VSS |

The input latches are transparent only while CLK is low and precharge is on, so you may change
the inputs 0.3 ns after the rising edge. Buses are written as separate pins (A0, DIN0, ...) because
ngspice node names do not take brackets.

## Files

| folder | contents |
|---|---|
| cells/ | xschem leaf cells, each size with its reason beside the device |
| netlist/ | SPICE levels: ctrl (hand-written); row, core, dec4to16 and the macro, typed out by netlist/levels.tcl |
| layout/ | Magic scripts of the core and its blocks, the own rule script and the picture script |
| benches/ | ngspice benches array, power, core, snm and sa; the array deck is typed out by benches/array_gen.tcl |
| signoff/ | the limits copies, the macro's and the core's configurations, their shared parts, the crossing configuration and the pending list |
| tests/ | tests of the project's own measurement code (runner tests/run.tcl), their cases, and the planted faults |
| doc/ | design review table, design failures, crossing runs and the layout picture |
