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

Row 0's driver, its 16 bitcells and column 0's sense amplifier form the core, the block that is
to be drawn and extracted. No block is a feedback amplifier or self-biased (there is no bias
generator, reference or op-amp), so no stability or start-up row applies.

## Results

All figures come from one CI run on a clean clone of commit 6410f5b (`bash .ci/run`, started
2026-12-23 23:40 UTC, `signoff run signoff/sram16x16.toml`, verdict SIGNOFF OPEN). Every transistor
figure is from the schematic: the core is not drawn yet, so no row is met on the extracted core.
"Worst at" is the corner that gave the worst value over tt, ss_cold, ff_hot, sf_cold and fs_hot.

| row | limit | figure | worst at | from | status |
|---|---|---|---|---|---|
| pattern_tt: read errors, checkerboard and inverse, 256 bits | 0 | 0 | tt | schematic, array bench | met |
| pattern: the same at every corner | 0 | 0 | all five | schematic, array bench | met |
| pattern_bits: bits compared in one run | ≥ 512 | 512 | all five | schematic, array bench | met |
| access: CLK edge to DOUT at 50 % | ≤ 5 ns | 2.89 ns (1.77 ns at ff_hot) | ss_cold | schematic, array bench | met |
| bl_split: least bitline split at SAE | ≥ 80 mV | 1094 mV | ss_cold | schematic, array bench | met |
| rsnm_low: read SNM at V_low, mean − 3σ of 100 | ≥ 100 mV | 428 mV | ff_hot | schematic, snm bench | met |
| rsnm_gain: SNM at V_low over SNM at VDD (stretch) | ≥ 1.5 | 1.95 | tt | schematic, snm bench | met |
| sa_offset: offset sigma of 100 | ≤ 10 mV | 7.53 mV | tt | schematic, sa bench | met |
| alpha: write boost above VDD | 50 to 150 mV | 82.6 to 110.1 mV | sf_cold, fs_hot | schematic, core bench | met |
| hold_dip: dip below ground | 20 to 200 mV | 50.2 to 69.7 mV | sf_cold, fs_hot | schematic, core bench | met |
| read_low: V_low over VDD | ≤ 0.5 | 0.158 to 0.248 | ff_hot | schematic, core bench | met |
| noassist: WL distance from VDD with TM_NOASSIST | ≤ 30 mV | 13.8 mV | ss_cold | schematic, core bench | met |
| idd: average current, write and read alternating | ≤ 150 uA | 62.0 uA | tt | schematic, power bench | met |
| standby: clock stopped (stretch) | ≤ 1 uA | 2.64 uA | ff_hot | schematic, power bench | unmet, printed |
| model_access: model against transistors | ≤ 15 % | none | | model not built | pending |
| march_assist, march_noassist, bist_bench | 0 | none | | controller not built | pending |
| bist_reset | 0 | none | | reset test not built | pending |
| flow_period, flow_derate, flow setup and hold slacks, flow_route | as locked | none | | flow run not built | pending |

The project adds rows of its own from its design review (doc/design_review.rst):

| row | limit | figure | worst at | from | status |
|---|---|---|---|---|---|
| rsnm_vdd: read SNM with WL at VDD, mean − 3σ of 100 | > 0 mV | 169 mV | fs_hot | schematic, snm bench | met |
| noassist_data: row 0 cells wrong after TM_NOASSIST writes and reads | 0 | 0 | all five | schematic, core bench | met |
| assist_data: row 0 cells wrong after assisted writes and reads | 0 | 0 | all five | schematic, core bench | met |
| sae_before_lopen: SAE low to LOPEN high after CLK falls | > 0 ns | 1.01 ns | ff_hot | schematic, core bench | met |
| dout_hold: DOUT bits lost through writes and a CE-low cycle | 0 | 0 | all five | schematic, array bench | met |
| sa_sense: wrong decisions at ±80 and ±150 mV splits | 0 | 0 | all five | schematic, sa bench | met |

The open parts (model, controller, reset test, flow, drawn core and its rule scripts, the four
planted faults and the crossing runs) are listed in signoff/pending, which CI prints.

CI took 2917 s (49 min) on 8 cores in that run. Each array run took 46 to 48 min and sets
the wall time. The other benches ran beside them.

### Timing at tt

Times are from CLK rising (or falling) through 50 % at the CLK pin, from the same run's core and
sa benches. They are later than the first plan's targets because every stage sees its real load,
and every ordering that the macro needs still holds at all five corners.

| event | tt |
|---|---|
| WL at 50 % after CLK rises | 0.87 ns |
| WL within 5 mV of VDD at cutoff on a write | 0.6 mV above VDD |
| DOUT after SAE, rising and falling (sa bench) | 0.35 ns, 0.40 ns |
| WL below 0.1 V after CLK falls | 0.70 ns |
| WDEN low after CLK falls | 1.10 ns |
| LOPEN high (latches reopen) after CLK falls | 1.43 ns |
| SAE low before LOPEN high | 1.13 ns |

## Use

| command | what it does |
|---|---|
| `make` | netlists the cells and levels, then runs the array bench at typical and prints its figures |
| `make test` | what CI runs: generated files against their scripts, the project's own tests, then `signoff run` on every configuration in signoff/ |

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
| benches/ | ngspice benches array, power, core, snm and sa; the array deck is typed out by benches/array_gen.tcl |
| signoff/ | the limits copy, the configuration and the pending list |
| tests/ | tests of the project's own measurement code; runner tests/run.tcl |
| doc/ | design review table and design failures |
