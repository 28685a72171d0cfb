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
     - Unit legs of one finger, W = 2.5 um and L = 9 um (22.5 um2).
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
     - The model solves Q3 by its diode law.
     - model_agreement (model not built yet, listed in signoff/pending)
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
       at the same code, supply and temperature, read 150 us or more after
       the bypass opens. Both benches stop with an error when a window starts
       earlier.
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
     - wakeup at every corner; the sequencer's own bench is not built yet
       (listed in signoff/pending)
