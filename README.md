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

RESULTS_TABLE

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
