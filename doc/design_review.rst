.. ----------------------------------------------------------------------------
.. design_review.rst: review findings against the plan and their cover
.. ----------------------------------------------------------------------------

=====================================
sitreftrim design review findings
=====================================

1. Findings
===========

The plan was reviewed before design work by reading and hand calculation. The
table below gives each failing case, its severity, the fix carried into the
design, and the bench or run that covers it. Bench names are those of
signoff/sitreftrim.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, 27 C, centre code: a one-unit Q3 with k = 0.840 gives about 1.06 V,
       and a Q3 sized for 1.0 V leaves the centre code near -70 ppm/C.
     - serious
     - k near 0.823 from the zero-drift condition, Q3 of several units, LSB of
       1.25 % of the centre output current.
     - trim (drift_before_trim, vref_before_trim), wakeup (function_typical)
   * - R2
     - ss, 1.62 V, -40 C: the buffer's first-stage output sits near 0.37 V,
       below the common source of a plain LVT input pair.
     - serious
     - Folded-cascode first stage.
     - buffer_loop and psr at ss_cold
   * - R3
     - VDDA ramping 0 to 1.62 V in 100 us with EN high: a sequencer counting
       from EN alone raises READY over a dead reference.
     - serious
     - core_ok (core up and VDDA above about 1.5 V) gates and restarts the
       sequence.
     - sequence (own row ready_holds: slow ramp and VDDA dip)
   * - R4
     - ff, 1.98 V, 85 C: filter corner at 12 kHz, with core shot and thermal
       noise and mirror noise missing from the budget.
     - serious
     - I_P of 10 uA, R1, Ra and Rb halved, long-channel mirror, budget at
       ff_hot.
     - noise at every corner, -40 and 85 C
   * - R5
     - ss, 1.62 V, -40 C: slow charge of vbg and a 30 us filter time constant
       leave 1.0 to 1.5 mV at READY.
     - serious
     - I_out of 20 uA, bypass switch of at most 3 kOhm, sequence counted from
       core_ok, vflt leakage below 0.3 nA.
     - wakeup (wakeup, ready_valid) at every corner
   * - R6
     - An LSB leg of minimum width moves its PMOS threshold and grows the step
       to about 30 ppm/C.
     - minor
     - Unit legs of one finger, W = 2.5 um and L = 9.5 um (23.75 um2).
     - trim (trim_step, trim_step_mismatch)
   * - R7
     - A TRIM change after the bypass opens settles through 1 MOhm with READY
       high.
     - minor
     - The sequencer latches TRIM and restarts on a new code.
     - sequence (TRIM change)
   * - R8
     - vbpc left at VDDA while the injector pulls only vbp: a second
       zero-current state.
     - minor
     - The injector pulls vbp and vbpc.
     - startup (starts with vbp and vbpc at VDDA)
   * - R9
     - A model that holds VEB3 fixed errs by 2.1 mV at code 15.
     - minor
     - The model solves Q3 by its diode law, fitted on one emitter unit at
       Q3's current density.
     - model (model_agreement) at every corner
   * - R10
     - Curvature from -40 to 85 C is 13 to 19 ppm/C, so drift after trim can
       reach about 27 ppm/C.
     - minor
     - None needed for the 50 ppm/C limit.
     - trim (drift_after_trim_stretch, printed)
   * - R11
     - The CPU table did not close and left out fault reruns.
     - minor
     - Table restated with faults, as wall time on 8 cores.
     - the CI run's own time, recorded in the README

2. Second review
================

A second reading of the plan gave two more cases on the wake-up sequence.
The table below gives them in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A final value read too soon after the bypass opens still carries the
       filter's 30 us settling, so a READY error judged against it is wrong.
       The sequence bench read its VDDA-dip stretch 142 us after the bypass
       opened.
     - minor
     - The final value of every stretch is the output with the bypass open,
       at the same code, supply and temperature, solved before the transient
       from an operating point that is checked (vflt on vbg, vbg near 1 V,
       bypass open).
     - wakeup and sequence at every corner
   * - S2
     - The bypass must stay closed throughout reset (EN low) and until N1
       cycles after EN and core_ok are both high, or vflt starts from a
       partly charged filter.
     - serious
     - The sequencer drives the bypass as its registered state OR not EN, and
       resets on EN low, so the bypass is closed in reset without a clock. The
       wakeup bench stops with an error if the bypass opens early, and prints
       the cycles counted (bypass_cycles).
     - wakeup at every corner; sequencer (sequencer_bench checks the bypass
       through reset and for N1 cycles after EN and core_ok, and
       sequencer_reset holds every output known in reset)

3. Review of the first circuit
==============================

The first whole circuit was read and simulated at every corner, and its
revised current and noise budget was then read by a second reviewer (cases
N1 to N7). The table below gives each case in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The core array had Q1 as two units and Q2 as 48, not the 5x5 array
       with one unit at its centre.
     - serious
     - Q1 one unit, Q2 the 24 around it, each a separate instance.
     - lvs of bgr_core against its schematic; noise at every corner
   * - C2
     - Noise 43.4 uVrms at ff_hot and -40 C, led by the flicker of Q1 and Q2,
       while the buffer drew 55 uA of 125 and settled in 0.14 us.
     - serious
     - Q1 one unit and Q2 24 at about 24 uA a branch (R1 of 5/3 unit), mirror
       legs of 96 units, amplifier tail of 12.5 uA, buffer cut to about 25 uA.
       The worst reading by a plain operating point was 36.6 uVrms at
       ff_hot and 85 C; the CI runs of commits 723ac6c and 8671046, with the
       extracted core, give 35.9 uVrms there.
     - noise at every corner, -40 and 85 C
   * - C3
     - No noise figure at ss_cold and -40 C: the check of the kit resistor on
       an isolated test resistor stopped on a false operating point.
     - serious
     - The noise bench solves the macro alone from a transient operating
       point and adds the filter resistor's thermal noise from its measured
       resistance. The kit resistors' noise is checked in a bench of its own.
     - noise; resistor_noise (own rows filter_resistor_silent,
       core_resistor_noisy)
   * - C4
     - Samples 4 and 28 of the trim bench gave no value: the filter segments
       of res_xhigh_po settled far apart with vflt at a rail.
     - serious
     - The trim bench solves each point with the bypass closed, so vflt is
       tied to vbg through the switch. The open-bypass leakage error is
       measured once at ff_hot and 85 C.
     - trim with 30 samples; leakage (own row filter_leakage)
   * - C5
     - VREF moved 5.1 mV between 1.62 and 1.98 V at ff_hot.
     - serious
     - The buffer's mirror (M11, M12) widened so that its left cascode stays
       saturated at 1.62 V and 85 C. VREF moves 0.68 mV at tt, 0.80 mV at
       ss_cold and 0.67 mV at ff_hot over 1.62 to 1.98 V.
     - line (own row line_regulation) at every corner
   * - C6
     - PSR 38.9 dB at ss_cold and 85 C, where the amplifier's folding node
       loses headroom.
     - serious
     - The amplifier's 12.5 uA tail and 12-unit folding sources keep the
       folding node out of triode. 54.5 dB at ss_cold and 85 C, 52.8 dB at
       worst over the corners. At ff, 1.62 V and 85 C it was 44.2 dB before
       the buffer's mirror was widened (C5) and 52.5 dB after it (sitreftrim
       at the crossings of the specification's ranges, section 2).
     - psr at every corner, -40 and 85 C, and at the crossings
   * - C7
     - The supply detector compared vbg with 2/3 of VDDA from a PMOS stack,
       80 mV of margin at ss_cold and 1.62 V, and core_ok chattered at
       start-up.
     - serious
     - The comparator reads a divider of res_xhigh_po from VDDA against
       vtf, a trim-free copy of the output branch, with switched hysteresis.
       Trips rise at 1.56 to 1.59 V and fall at 1.56 to 1.58 V over the
       corners, above the edge where VREF leaves its value by 1 mV. At
       ss_cold with VDDA at 1.98 V, a crossing that CI does not run, 11 of
       30 mismatch samples fall below that edge; the case is listed in
       sitreftrim at the crossings of the specification's ranges, section 4.
     - detector (own rows detector_below_supply, detector_above_edge, each
       also over 30 samples)
   * - C8
     - The load-step bench stepped only from 0 to 20 uA.
     - minor
     - Both edges are measured and the worse is reported.
     - load_step at every corner
   * - C9
     - VREF reached 1.50 V at start-up, half again its final value.
     - minor
     - The injector is released from vtf, which does not carry the
       filter capacitor, instead of from vbg. The overshoot is 0.015 mV at
       worst.
     - wakeup (own row wakeup_overshoot)
   * - C10
     - The nets between the analog part and the sequencer carried no wire
       load.
     - minor
     - 30 fF to VSSD on core_ok, the bypass and each trim line in the top
       level.
     - wakeup and sequence
   * - N1
     - A buffer cut to 26 uA oscillates at ss_cold with a 20 uA load unless
       its compensation changes.
     - serious
     - The buffer keeps its compensation at about 25 uA. The worst phase
       margin is 58.1 degrees at ff_hot, and load_step settles within
       0.31 us.
     - buffer_loop at every corner, 0 and 20 uA; load_step
   * - N2
     - A detector trip of vbg over k follows the trim code, since vbg spans
       0.960 to 1.035 V over the codes.
     - serious
     - The comparator's reference vtf carries no trim leg. At ff_hot code
       1111 moved the trips by 4 mV against code 1000.
     - detector
   * - N3
     - The PSR miss had no named fix in the revised budget.
     - serious
     - See C6.
     - psr
   * - N4
     - Copies of the PTAT mirror (amplifier, buffer and cascode biases,
       start-up legs, trim legs) grow with the unit current, and an LSB of
       0.28 uA gives a step of about 22 ppm/C.
     - minor
     - Each copy was measured at tt and carries its intended current
       (amplifier tail 12.2 uA, buffer bias 2.5 uA, cascode bias 1.0 uA).
       Trim units go to L = 9.5 um, an LSB of 0.21 uA and a largest step of
       17.1 ppm/C at tt.
     - trim (trim_step, trim_step_mismatch); supply
   * - N5
     - The listed noise terms sum to 42.1 uVrms against 43.4 measured, so
       about 10 uVrms is unlisted and the estimate is 38.3 uVrms.
     - minor
     - The budget's estimate is replaced by measured figures at every corner.
     - noise
   * - N6
     - A PMOS of W 2.5 um and L 8 um at ss and -40 C needs 1.27 V of
       source-gate voltage at 0.31 uA, not 1.1 V.
     - minor
     - Every mirror and cascode was read from the operating point at ss,
       1.62 V, -40 and 85 C, and ff, 1.62 V, 85 C. All stay saturated, the
       core mirror unit with 0.097 V to spare at ss_cold.
     - psr, core_loop and startup at ss_cold; the crossings
   * - N7
     - The load step was measured on one edge only.
     - minor
     - See C8.
     - load_step

4. Review of the landed macro
=============================

The macro as landed, with its model, sequencer flow and datasheet, was read
device by device and run at single points, corners and skews that CI does not
run. The table below gives each case in the same form. D4 and D5 concern the
cells drawn after it, and their cover is the layout of those cells.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The supply comparator's input device MC1 sits in triode at its own
       trip (35 mV of drain-source voltage against a saturation voltage of
       62 mV at ss, -40 C, VDDA 1.56 V), so its offset moves with corner and
       temperature; the edge margin at ss_cold and 1.98 V failed in 11 of 30
       samples.
     - serious
     - LVT loads on the comparator, so MC1 keeps 0.43 V or more above
       saturation at its trips; the detector rows judged at both ends of the
       supply range.
     - detector (detector_comparator_margin, detector_below_supply,
       detector_above_edge and their mismatch rows, including ss_cold at
       1.98 V over 30 samples)
   * - D2
     - VREF moves 2.2 mV/V with VDDA at ss_cold, and the supply rejection is
       a flat 53 dB from DC to 100 kHz.
     - serious
     - The amplifier's output device is cascoded and its folding cascodes
       lengthened, so the supply no longer reaches vbg through the
       amplifier's output conductance; the path that remains at 10 kHz runs
       through the buffer's input device and the bypass gates (note
       bgr_amp: supply path into vbg). ready_holds met on a fourth attempt.
     - line (line_regulation), psr (psr, psr_dc_stretch, psr_stretch),
       sequence (ready_holds)
   * - D3
     - The noise figure is read at the last step of a power-up transient,
       which reads up to 3.7 uV low at -40 C, so the margin to 40 uV is 2 to
       3 uV.
     - serious
     - Every noise run is solved at a Newton operating point seeded from the
       transient with the bypasses closed, and its own point is held within
       10 uV of that one (a check that at first could not fail; note noise
       bench: an operating-point check that could not fail). In the CI run
       of commit 062d108 the figure at ff_hot and 85 C is 35.28 uV. The
       35 uV margin is an own row, pending after three attempts (note
       noise: margin to 40 uV).
     - noise (noise, noise09, noise_margin, noise09_margin) at every corner
       and both temperatures; the crossings
   * - D4
     - Twelve wire-load capacitors sit inside leaf schematics, and the
       buffer's compensation capacitor is one MIM wider than the generator
       draws.
     - serious
     - The estimates on nets between cells moved to the analog part
       (sitreftrim_analog), those on nodes inside a cell went with its
       extraction, and the buffer's compensation capacitor is a 2 by 2 array
       of 22 um units.
     - lvs and pex of bgr_amp, ptat_trim, rc_filter and vref_buffer in their
       own configurations; every row of signoff/sitreftrim.toml on the
       extracted cells
   * - D5
     - res_high_po at W = 1 um is not one of the kit's fitted widths.
     - minor
     - bgr_amp's R7 and R8 and vref_buffer's R1 and R2 are at W = 1.41 um,
       in the schematic as the series units that are drawn (four of
       52.095 um and eight of 13.105 um), each unit's end contacts counted,
       so they keep their values at tt (49.1 and 26.4 kOhm); the drawn core
       keeps its units.
     - lvs of bgr_amp and vref_buffer; core_loop and buffer_loop
   * - D6
     - The bypass PMOS MS1 sits at threshold at ss_cold, 2.5 to 3.95 kOhm
       over the codes, and the rc_filter note that every junction on vflt is
       at zero bias is false.
     - minor
     - Comments corrected; the bypass resistance is printed at every code.
     - bypass (bypass_resistance, reported)
   * - D7
     - At ff, 85 C and VDDA 1.00 V only the starved comparator holds core_ok
       low while vbg is 39 % low.
     - minor
     - A reference current detector on the core's trim-free copy holds
       core_ok low until that copy carries its current (note bgr_startup:
       core_ok in a brown-out).
     - detector (detector_brownout: VDDA from 0.85 to 1.40 V at every
       corner)
   * - D8
     - In power-down foldb rests at 1.77 V through a forward-biased drain
       junction into a floating well.
     - minor
     - M38 and M39 pull both folding nodes to VDDA in power-down; M40 holds
       the NMOS cascode gate low, which also stops a restart at VDDA after a
       short dip (note vref_buffer: output at VDDA after a short
       power-down).
     - powerdown, wakeup, en09 (ready09_valid_en09, vref_glitch_en09)
   * - D9
     - The second output's noise margin is that of D3.
     - minor
     - The same noise bench and check on VREF09.
     - noise (noise09, noise09_margin)
   * - D10
     - A project document gives commands with a scratch path of the machine.
     - minor
     - The scratch corners are records/crossings.toml, and the commands run
       from the project's root.
     - the crossings document

5. Review of the second output
==============================

Section 7 of the plan was reviewed before design work. The table below gives
each case in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With a shared, open bypass, the second buffer's start draws 35 to
       40 fC from vflt09, 1.7 to 2.0 mV that decays through 1 MOhm.
     - serious
     - byp09 of its own, closed with byp and while the second buffer starts.
     - sequencer (sequencer_bench); en09 (ready09_valid_en09)
   * - V2
     - At ss_cold the second buffer reaches its window 3.5 to 4.5 us after
       EN09 (7.5 us measured), so READY09 after 20 cycles comes first.
     - serious
     - 120 cycles of byp09 before READY09 is counted (note sequence: bypass
       count with both filters on the core).
     - en09 (wakeup09, ready09_valid_en09); sequencer
   * - V3
     - Switching the second buffer's bias leg on vbp moves VREF by 0.21 to
       0.32 mV at each EN09 edge.
     - serious
     - The leg stays on while EN is high and is steered into a dump while
       EN09 is low.
     - en09 (vref_glitch_en09)
   * - V4
     - Two copies of the landed buffer take about 148 uA, and a 180 uA row
       would pass a doubled buffer.
     - serious
     - The second leg carries 8 units, and the specification's 140 uA row
       is judged with both outputs on (E5).
     - supply (supply_current, supply_current_all)
   * - V5
     - A 50 ns EN09 dip between clock edges collapses VREF09, and a plain
       synchroniser lets READY09 back over a dead output.
     - serious
     - The EN09 synchroniser and count clear asynchronously, and READY09 is
       gated by the raw EN09.
     - sequencer (50 ns dip between edges); en09 (50 ns dip on transistors)
   * - V6
     - Both filters on the core double its settling time constant at
       ss_cold.
     - minor
     - 120 cycles of bypass for both outputs (note sequence: bypass count
       with both filters on the core).
     - wakeup (ready_valid, ready09_valid)
   * - V7
     - The tap ratio's sigma is about 0.06 % (0.6 mV).
     - minor
     - None needed.
     - trim (drift09_after_trim_mismatch); wakeup (vref09_corners)
   * - V8
     - The plan's area and CPU time were low.
     - minor
     - Budgets restated from measured run times; the new benches start from
       a checked operating point.
     - the CI run's time in the README

6. Review of the landed second output
=====================================

The macro with its second output, as landed, was run again from a clean clone,
with held-out runs of the detector's mismatch rows at ff_hot, the second
output's transients at the three corners, and an integrator's deck on the
kit's binned library. The table below gives each case in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The detector's mismatch rows ran at tt and ss_cold only, with a reason
       that the edge lies closest at ss_cold. At ff_hot over the same 30
       samples the rising trip reaches 1.5999 V and the falling-edge margin
       107.95 mV, the worst of the three corners.
     - serious
     - Both mismatch rows run at every corner again. Centring the rising
       trip belongs to the drawing of the start-up cell.
     - detector (detector_below_supply_mismatch,
       detector_above_edge_mismatch) at tt, ss_cold and ff_hot over 30
       samples; in the CI run of commit 4bb522c the rising trip is at most
       1.595 V and the margin at least 115.6 mV, both at ff_hot
   * - E2
     - The wake-up bench prints ready09_error_mv without as_printed, so a
       good figure of 0.0055 mV at ss_cold and 1.98 V reads as not
       measured.
     - minor
     - The figure is listed as printed.
     - wakeup (ready09_valid)
   * - E3
     - At each EN09 rise the second buffer starts against a settled input
       and VREF09 overshoots by up to 115 mV at ff_hot; after a 50 ns EN dip
       VREF overshoots by 54 mV.
     - serious
     - The output gate is held at VDDA until the tail bias is up, and the
       NMOS cascodes are biased before the folding sources (note
       vref_buffer: overshoot when the buffer starts against a settled
       input). The wake-up bench dips EN for 50 ns with READY high.
     - en09 (own row wakeup09_overshoot, at most 45 mV); wakeup
       (wakeup_overshoot after a wake from rest and after the EN dip); in
       the CI run of commit 4bb522c at most 0.88 and 0.73 mV
   * - E4
     - bgr_amp's input devices (W = 320 um) have no bin in the kit's binned
       library, so a client deck on it stops before its operating point.
     - serious
     - Each input device is four instances of W = 80 um, nf = 8.
     - tests/test_kit_library.py: an operating point of the whole macro,
       sequencer included, on the kit's binned library at tt
   * - E5
     - With both outputs on, VDDA and the clocked sequencer's VCCD draw
       158.3 uA against 140 uA, which no row judged.
     - serious
     - The sequencer is counted on transistors, and its clock tree was made
       smaller. The row is still missed.
     - supply (supply_current_all)
