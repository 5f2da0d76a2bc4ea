# Crossings

The five sign-off corners pair slow devices with cold, low supply and fast devices with hot, high
supply. The specification's ranges also allow the other pairings, so the short benches (core, sa
and snm) are run once more at seven crossings outside CI. `make crossings` runs them through
signoff/runs/crossings.toml, which holds the specification's limits at each crossing on one sample
without mismatch, and prints signoff's table.

| crossing | process | supply | temperature | boost capacitor | why |
|---|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -20 C | typical | slow and cold at high supply, the most boost and gate stress |
| ss_hot_low | ss | 1.08 V | 85 C | typical | slow and hot at low supply, the slowest access |
| ff_hot_low | ff | 1.08 V | 85 C | typical | fast and hot at low supply, leakage against the smallest levels |
| ss_cold_capbcs | ss | 1.08 V | -20 C | bcs | least boost, slow devices |
| fs_cold_capbcs | fs | 1.08 V | -20 C | bcs | least boost, weak NMOS |
| ff_hot_capwcs | ff | 1.32 V | 85 C | wcs | most boost, fast devices |
| sf_hot_capwcs | sf | 1.32 V | 85 C | wcs | most boost, weak PMOS |

## Whole drawn macro

Run of `make crossings` on the tree of commit b51be20, 2026-12-24. The core bench of this
configuration is the macro's wordline bench, which simulates the whole extracted macro and measures
rows 0 (driver at the left) and 1 (driver at the right); the sa bench simulates the drawn amplifier
and the snm bench the drawn bitcell (bitcell_probe) under the drawn core's lowered wordline. Each
figure is the worst of both rows and of every value at that crossing (the least for dip, SAE-to-LOPEN
time and SNM).

| crossing | alpha (mV) | dip (mV) | V_low/VDD | TM_NOASSIST WL (mV) | wrong cells | SAE to LOPEN (ns) | CLK to DOUT0 (ns) | sa wrong decisions | SNM at V_low (mV) | SNM at VDD (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | 50 to 150 | 20 to 200 | ≤ 0.5 | ≤ 30 | 0 | > 0 | ≤ 5 | 0 | ≥ 100 | > 0 |
| ss_cold_high | 106.6 to 106.8 | 74.3 | 0.175 | 0.40 | 0 | 1.01 | 2.34 | 0 | 551 | 292 |
| ss_hot_low | 86.7 to 87.0 | 60.0 | 0.190 | 2.15 | 0 | 1.77 | 4.03 | 0 | 443 | 228 |
| ff_hot_low | 86.3 to 86.4 | 63.9 | 0.235 | 2.43 | 0 | 1.37 | 2.85 | 0 | 398 | 194 |
| ss_cold_capbcs | 81.4 to 81.5 | 55.1 | 0.158 | 2.62 | 0 | 1.42 | 3.56 | 0 | 474 | 251 |
| fs_cold_capbcs | 80.5 to 80.8 | 56.2 | 0.191 | 2.16 | 0 | 1.27 | 2.97 | 0 | 438 | 217 |
| ff_hot_capwcs | 110.6 to 110.7 | 86.1 | 0.249 | 0.82 | 0 | 1.08 | 2.15 | 0 | 460 | 210 |
| sf_hot_capwcs | 113.5 to 113.6 | 84.3 | 0.218 | 2.92 | 0 | 1.16 | 2.44 | 0 | 500 | 263 |

Every crossing meets every limit. The wordline's distance from VDD with TM_NOASSIST set is now at
most 2.92 mV, and 2.43 mV at ff, 1.08 V, 85 C, where the extracted core alone gave 25.4 mV before
the driver gained its hold device (doc/failures.md). The slowest access is 4.03 ns at ss, 1.08 V,
85 C, against the 5 ns limit. The two alpha figures of each crossing are rows 0 and 1.

## Extracted core, before the macro was drawn

Run of `make crossings` on commit c1bd315, 2026-12-24. The core bench simulates the extracted core
at reltol 3e-5, and the sa and snm benches their schematic cells. Each figure is the worst of its
bench's values at that crossing (the least for dip, SAE-to-LOPEN time and SNM).

| crossing | alpha (mV) | dip (mV) | V_low/VDD | TM_NOASSIST WL (mV) | wrong cells | SAE to LOPEN (ns) | CLK to DOUT0 (ns) | sa wrong decisions | SNM at V_low (mV) | SNM at VDD (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | 50 to 150 | 20 to 200 | ≤ 0.5 | ≤ 30 | 0 | > 0 | ≤ 5 | 0 | ≥ 100 | > 0 |
| ss_cold_high | 115.5 | 73.6 | 0.175 | 1.9 | 0 | 1.03 | 2.01 | 0 | 551 | 292 |
| ss_hot_low | 94.3 | 53.7 | 0.190 | 21.5 | 0 | 1.72 | 3.42 | 0 | 443 | 228 |
| ff_hot_low | 92.7 | 63.0 | 0.235 | 25.4 | 0 | 1.25 | 2.39 | 0 | 398 | 194 |
| ss_cold_capbcs | 88.9 | 48.4 | 0.158 | 20.3 | 0 | 1.42 | 3.01 | 0 | 474 | 251 |
| fs_cold_capbcs | 87.6 | 55.7 | 0.191 | 19.5 | 0 | 1.18 | 2.46 | 0 | 438 | 217 |
| ff_hot_capwcs | 119.8 | 83.7 | 0.248 | 1.3 | 0 | 1.00 | 1.84 | 0 | 460 | 210 |
| sf_hot_capwcs | 122.0 | 81.8 | 0.218 | 20.7 | 0 | 1.14 | 2.11 | 0 | 500 | 263 |

Every crossing meets every limit. The closest is the wordline's distance from VDD with TM_NOASSIST
set at ff_hot_low, 25.4 mV against 30 mV. The SNM columns are nominal figures; the
locked SNM row is held on mean minus 3 sigma of 100 samples at the five corners only.

## Schematic, before the core was drawn

Run of `make crossings` (without the layout step) on the tree of commit 93157d4, 2026-12-24, with
Cb at 1.2 um square and no wire estimate on row 0's wordline. It is kept because it shows how much
boost the drawn wordline's wiring takes (see doc/failures.md).

| crossing | alpha (mV) | dip (mV) | TM_NOASSIST WL (mV) | CLK to DOUT0 (ns) |
|---|---|---|---|---|
| ss_cold_high | 132.4 | 73.8 | 1.7 | 1.92 |
| ss_hot_low | 108.8 | 59.6 | 17.5 | 3.26 |
| ff_hot_low | 97.9 | 61.0 | 20.7 | 2.30 |
| ss_cold_capbcs | 103.2 | 53.6 | 16.4 | 2.89 |
| fs_cold_capbcs | 99.3 | 52.2 | 10.9 | 2.37 |
| ff_hot_capwcs | 125.4 | 82.1 | 1.3 | 1.77 |
| sf_hot_capwcs | 132.0 | 81.7 | 9.5 | 2.03 |

V_low/VDD, the wrong cells, the amplifier's decisions and both SNM figures were the same as in the
extracted run, SAE to LOPEN was within 0.02 ns of it, and every limit was met. That run's core bench
still used reltol 1e-4.
