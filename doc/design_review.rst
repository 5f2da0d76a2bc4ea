Design review of sram16x16
==========================

The plan was reviewed before any design work by reading the specification and the plan and
working concrete cases by hand. A second reading of the plan followed later. Each finding below
holds for the plan as first written, and the table gives the fix taken in this design and the
test or run that now covers it. Figures quoted in the covering tests come from the runs that the
README names.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At tt with DIN changed 0.3 ns after the rising edge, input latches that reopen at CLK fall
       pass the next word into the row that is still selected, and a moving WE_L glitches SAE and
       WDEN.
     - Blocks pattern rows
     - The latches are open only while CLK is low and precharge is on (LOPEN = not CLK and not
       PCH_B, in ctrl). LOPEN is closed two gates from the CLK pin. WDEN, SAE and WLEN are formed
       from latched signals.
     - The array bench changes A, WE and DIN 0.3 ns after every rising edge at every corner. The
       core bench prints the times of WL below 0.1 V, WDEN low and LOPEN high after CLK falls.
   * - DR-2
     - At sf_cold the read level set by TG2 against a stack at its saturation knee rises from
       0.35 to 0.45 VDD at tt to 0.53 to 0.7 VDD, over the 0.5 limit.
     - Blocks read_low
     - V_low/VDD is designed to 0.2 to 0.3 at tt with the stack in triode, TG2's length setting
       the divider current, and sf_cold taken as the design corner.
     - Core bench read_low_ratio at all five corners.
   * - DR-3
     - Alpha was budgeted as the capacitive boost alone. With WL allowed 5 % short of VDD at
       cutoff, sf_cold with cap bcs leaves 27 mV. At fs_hot with cap wcs, TG1's turn-off charge
       lifts alpha to about 119 mV or more.
     - Blocks alpha
     - Alpha is the boost plus the shortfall at cutoff plus TG1's turn-off step. WL must be within
       5 mV of VDD at cutoff, and shape follows cutoff by at least 0.1 ns.
     - Core bench alpha_mv, wl_cutoff_mv and wl_preshape_mv at all five corners on the
       extracted core, and the crossing runs of ``make crossings`` (doc/crossings.md), which put
       cap bcs against ss and fs when cold and cap wcs against ff and sf when hot.
   * - DR-4
     - The full-array run takes about 25 min a corner, over the default 30 min run limit at the
       slow corners.
     - Degrades margin
     - The array bench has 65 cycles with a 90 min limit and tmax of 0.5 ns, saves only the nodes
       it measures, and carries no fault. Idle and active current moved to the short power
       bench.
     - The time of each array run in the CI log (46 to 48 min), recorded in the README.
   * - DR-5
     - A sense amplifier sized for the input pair's VT mismatch alone reaches 11 to 13 mV of offset
       sigma once the pair's beta and the latch are counted.
     - Can block sa_offset
     - Input pair W·L of at least 1 um² with L of at least 0.3 um, latch NMOS W·L of at least
       0.25 um², all three terms budgeted.
     - The sa bench's offset over 100 samples at tt.
   * - DR-6
     - At ff_hot the off current of 256 sg13_lv cells gives 2 to 8 uA, so the 1 uA standby stretch
       row cannot be met.
     - Minor, stretch row
     - None. The row stays printed as unmet, and a standby mode is future work.
     - The power bench's standby_ua at ff_hot, printed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - SAE taken as a delayed clock gated by CE_L and not WE_L stays high for about 0.5 ns after
       CLK falls. When the latches reopen after a write and WE_L drops, SAE pulses while the
       bitlines precharge and DOUT takes the written word, or an arbitrary one after a CE-low
       cycle.
     - Corrupts held DOUT
     - SAE is the AND of CLK itself, the delayed clock and the latched read enable, so it falls
       with CLK, well before LOPEN rises.
     - The array bench checks that DOUT holds the last read through 16 writes and one CE-low
       cycle (row dout_hold). The core bench prints sae_lopen_ns, the time from SAE low to LOPEN
       high (row sae_before_lopen).
   * - SR-2
     - No transistor bench checks that healthy cells work with TM_NOASSIST set. A collapsing read
       SNM at VDD even improves rsnm_gain.
     - Tester rejects good parts
     - The core bench counts row 0's wrong cells after every TM_NOASSIST write and read, and the
       snm bench prints the read SNM at VDD.
     - Rows noassist_data and assist_data on the core bench at every corner, and rsnm_vdd
       (mean − 3 sigma above zero) on the snm bench at every corner.

Review of the layout and model plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - A model that judges read disturb at V_low passes a cell that flips during the read peak,
       because every read starts at full height.
     - Wrong verdicts from the model
     - The model compares a cell's disturb level with the read peak in both modes. With
       TM_NOASSIST the wordline stays at VDD after the peak, so the model takes the higher of the
       two there. A cell that passes only with assist is one whose write trip level lies between
       VDD and VDD + alpha.
     - The model's tests in tests/test_model.tcl: a trip level between VDD and VDD + alpha writes
       with assist and fails without it, a disturb level below the read peak flips in both modes,
       and healthy cells pass both. The bist bench flags a cell with its disturb level 10 mV below
       the read peak in both modes.
   * - LR-2
     - CI takes about twice the first estimate, and the extracted core and the faults add to it.
     - Degrades margin
     - The core bench steps at tmax 0.5 ns (the same figures at tt in 117 s against 230 s). The
       layout fault is in the core's configuration and names DRC, so no fault reruns the array.
     - The CI wall time recorded in the README.
   * - LR-3
     - Probes of inner core nets could find no vector on the extracted netlist.
     - Can block every core row
     - Every probed net is labelled in its block (CUTOFF, SHAPE, BST, Q and QB), and the core bench
       was run on the extracted core at tt before anything else.
     - The core bench on the extracted core at all five corners in CI. signoff renames each probe
       (xcore.xrow.xmlwd.cutoff to xcore.xrow_xmlwd_cutoff) and every one found its vector.
   * - LR-4
     - A bist bench with no corner cannot take the model's parameters from block simulations.
     - Breaks the model's parameter rule
     - The bist bench is a command of its own at tt. It repeats the core and sa block simulations
       (benches/blocks.tcl), and the testbench places its weak cells from that run's alpha and read
       peak.
     - The bist bench at tt in CI (rows march_assist, march_noassist and bist_bench): a cell with
       its trip level at VDD + alpha/2 is flagged with TM_NOASSIST set and passed with assist, and
       cells 20 mV outside the assist window on either side get the opposite verdicts.
   * - LR-5
     - A bitcell mirrored about its vertical axis shorts Q to QB, and a shared-diffusion ABBA row
       of the StrongARM's NMOS latch pair shorts its outputs to the pair's drains.
     - Blocks LVS
     - The bitcell is point-symmetric about its centre. The NMOS latch pair is drawn as separate
       islands in ABBA order with dummy islands, and the dummy loads are copied to the other side.
     - LVS of the drawn core (173 devices and 40 ports match). The drawn amplifier's offset was
       run once outside CI, on its extracted netlist at tt with 20 fixed-seed samples (sigma
       6.4 mV, nominal -2.1 mV); CI's sa rows hold the schematic amplifier.

Review of the whole-macro and sleep-mode plan
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MR-1
     - Each row's tie strips join the substrate to the cells' ground rail, so a raised cells'
       ground in sleep would be shorted to VSS through the substrate.
     - Blocks the sleep mode as planned
     - The cells' ground stays on VSS. The array's VDD (VDDA, with its own n-wells), the wordline
       side (VDDW) and the rest of the periphery but the input latches (VDDP) are drawn as
       separate rails and wells, each joined to the VDD stripes only through via4 at its own
       Metal4 straps.
     - LVS of the drawn macro in signoff/macro.toml, where the three are VDD. An extraction of the
       macro with those via4 joints left out (run once outside CI, on the layout of commit e671616)
       found seven separate n-well nets: VDDA, VDDW, the VDDP of each of the three periphery
       blocks and the two latch rows' VDD. The planted fault vddw_straps_left_out leaves out
       VDDW's joints, and LVS fails.
   * - MR-2
     - With TM_NOASSIST set the wordline is fed only through TG1, and at ff, 1.08 V, 85 C it sat
       25.4 mV from VDD of the 30 mV allowed, so a header drop over 4.6 mV would fail noassist.
     - Blocks noassist at a crossing
     - VDDW is a rail of its own. The wordline driver gained a hold device from VDDW to WL for
       TM_NOASSIST (doc/failures.md), which brought the figure under 10 mV. VDDW's header and
       its 3 mV budget come with the sleep mode.
     - The macro's wordline bench at all five corners in CI (row noassist) and at the crossing ff,
       1.08 V, 85 C in doc/crossings.md. The header's drop is pending with the sleep mode.
   * - MR-3
     - The input latches' pass PMOS has its diffusion on the pin and its well on the latch's
       supply, so a latch on a gated VDDP would be powered from the pins in sleep.
     - Blocks the standby target
     - The 22 input latches sit on plain VDD with their own rails and n-wells, apart from VDDP, in
       the columns and periphery blocks.
     - Pending with the sleep mode: the standby bench with the inputs at 0 and at 1.
   * - MR-4
     - The core bench holds no macro instance, so alpha, hold_dip, read_low and noassist never
       see the drawn periphery, the drivers of odd rows on the right or the straps.
     - Hides faults of the drawn macro
     - The macro's wordline bench (benches/wordline.sp) drives the extracted macro through its
       pins and measures rows 0 (driver at the left) and 1 (driver at the right) on nets labelled
       in the top cell. It is the core bench of signoff/sram16x16.toml. The core-only bench stays
       for signoff/core.toml.
     - The wordline bench at all five corners in CI; each row's figure is printed under the row's
       name, so the worse of the two is judged, and both are in its log.
   * - MR-5
     - Capacitance-only extraction cannot show a strap's resistance, and the rule script and CI's
       time were estimated from a layout twenty times smaller.
     - A check that cannot fail, and risk to the 120 min limit
     - `make irdrop` extracts the macro with resistance and runs one read at tt (doc/irdrop.md).
       The rule script indexes its boxes in 2 um buckets.
     - The IR-drop figures in doc/irdrop.md, the rule script's time on the macro's flat CIF (316 s
       before, 3.9 s after), and CI's wall time before and after in the README, whose CPU table
       gives each bench's, check's and fault's CPU and wall minutes from the sampler that CI runs
       beside itself (.ci/cpu_sample.tcl).

Review of the verification budget and the sleep benches
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - Split by pattern, the array bench loses its flips and its hold checks: with no .ic only the
       inverse half writes against stored data, and 256 of the 272 DOUT hold checks take their
       reference from the read of row 15 that ends the first half.
     - Hides pattern and dout_hold failures
     - Each half starts with every cell holding the other half's pattern by .ic, reads row 15
       before its writes and ends with a CE-low cycle, so every write flips its cell and each half
       makes 272 hold checks. The command checks each deck's .ic against its plan before it runs,
       and prints nothing unless 512 pattern bits and 272 hold checks were judged and 512 flips
       were planned.
     - The array bench at the five corners in the CI run named in the README (512 bits, 32
       pre-read bits, 544 hold checks and 512 flips at each). tests/test_array.tcl gives the
       command a plan without its start state and a deck without its .ic, and both fail.
   * - CR-2
     - Sleep figures taken before the switched rails settle read only the off switches.
     - A false pass of the standby row
     - Every sleep figure comes from a DC operating point with SLEEP high, the transient starting
       there with .ic on VDDA, VDDW and VDDP, and each rail's drift printed as a row.
     - Pending with the sleep mode.
   * - CR-3
     - The sleep mode's fault had no short bench, and the LVS fault's patch edits the domain map
       that the headers change.
     - CI red, or a fault that cannot be caught
     - The sleep fault goes in VDDA's clamp, caught by the hold-SNM bench, and the LVS fault moves
       to a strap that the sleep layout keeps.
     - Pending with the sleep mode.
   * - CR-4
     - The idle row left no room for the always-on gates that the sleep mode adds.
     - A project row red by construction
     - The idle row allows 3.0 uA at ff_hot, 0.13 uA over the drawn macro's 2.87 uA.
     - Pending with the sleep mode.
