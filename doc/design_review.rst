Design review
=============

The plan was reviewed before design work, and the findings were folded into it.
This table keeps each failing case, how serious it was, what was done about it
and the test or run that now covers it. Runs named here are benches of
``signoff/bukira.toml`` on schematics. The sign-off run inside the clean-clone
CI run of 2026-12-22 ran them at tt, ss_cold and ff_hot (with eight mismatch
samples where the lock asks for them); the receiver works at tt only so far,
and the corner misses are listed in ``signoff/pending``. The crossings outside
CI have not been run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Switch gates driven only up to vdd leave about 0.9 V of Vgs on a
       source at the baseband DC. With body effect, Rsw lands at 34 to 72 ohm
       at tt and fails gain, S11 and noise at ss_cold.
     - blocking
     - The gate-bias resistors return to the baseband DC plus about 0.3 V
       while receiving, so Vgs is about 1.3 to 1.5 V. The switch body sits on
       the baseband DC so no terminal pair sees more than 1.8 V.
     - ``rsw`` bench (own row, 12.5 to 15.5 ohm over the three corners in
       the sign-off run); gain and s11 rows of ``receiver``
   * - R2
     - With the gates free, the TIA's series branches pin the output common
       mode, so a DC g2 never shows there, and the input common mode rings
       near 4 MHz. The detector's sign then depends on the corner.
     - blocking
     - The gate resistors stay shorted through the step cycles, and the
       detector reads the summed common mode of the four baseband nodes,
       where g2 shows at DC within nanoseconds.
     - ``calibration`` bench: detector decision beside the directly measured
       shift at every swept code
   * - R3
     - The DAC string and the 10 kohm vbn feed cannot charge about 80 pF of
       cross-coupling capacitance within a bit time.
     - serious
     - Unity-gain buffers drive vbp and vbn.
     - stability rows for both buffers; ``calibration`` prints the bias error
       at the start of every bit's step window after the up and down steps of
       the search
   * - R4
     - Power-down current far above 5 uA through the vbn pin, the load and
       combiner resistors, the running logic clock and short pFETs.
     - serious
     - The vbn pin only feeds a buffer input, every resistive path has an
       enable switch, the biases and string turn off, the logic's clock is
       gated by a synchronised enable, and devices held off use longer
       channels, hvt or a header.
     - ``powerdown`` bench at ff_hot with the synthesised logic on kit cells
   * - R5
     - An open sweep read through the same integrator and comparator as the
       search moves with their offsets, so the code row could never fail.
     - serious
     - The sweep reads the common-mode shift on the four baseband nodes
       directly, with the injector off and a balanced step from the bench
       (see S4). It walks one code a frame from the found code towards the
       sign change of the shift and stops once the change is bracketed, or
       after six frames, when the figure is printed as a lower bound and
       flagged. The shift over the whole DAC range is the TIA sweep's record.
     - ``calibration`` bench (open sweep in external test mode). The planted 1 LSB
       comparator offset run is not built yet and is listed as pending.
   * - R6
     - A manual mode that never raised done could not restart from a stored
       code.
     - serious
     - Two-bit mode: calibrate, restore, test (the injector on) and external
       test (the injector off, for a step applied at the baseband pins).
     - ``calibration`` bench runs restore (IIP3 before calibration) and
       external test (the open sweep). Test mode with the injector is not
       run by any bench now; the logic's own bench is not built yet.
   * - R7
     - The single-ended four-path numbers of the reference paper do not
       describe an eight-switch mixer, so noise and linearity in the paper's
       network were wrong.
     - blocking
     - The equivalent seen by a TIA is extracted from an ideal-switch run of
       the eight-switch mixer with the real source, Rsw and Csh.
     - known-answer test of the equivalent in ``make test``
   * - R8
     - The gain budget was referred to half the source EMF.
     - minor
     - Gain is referred to the RF port voltage.
     - gain figure of ``receiver``
   * - R9
     - CI had no time margin, and the receive run was longer than needed.
     - serious
     - 2fLO starts at the fixed done time, the receive window is short, the
       sweep is narrow, and the planted circuit fault aims at a short bench.
     - CPU time of every bench in the README; CI wall time in the README
   * - R10
     - With the bias return above the baseband DC, switches held low by
       their drivers would conduct during calibration.
     - serious
     - The bias return goes to vss in calibration and power-down.
     - ``calibration`` bench prints the highest switch gate against the
       baseband DC during calibration (-850 mV at tt)
   * - R11
     - Floating RF pins recharge the off-chip blocks through the TIA when the
       mixer starts, and the output common mode takes over 3 us to recover.
     - serious
     - The RF pins are held at the baseband DC from a reference of their own
       while the mixer is off.
     - wakeup figure of ``receiver`` with 1 nF blocks started discharged
   * - R12
     - A TIA sized without care has its g2 zero far from the IIP3 optimum, or
       two zeros, or none.
     - blocking
     - The TIA is sized so that g3 nearly cancels at the g2 zero, with a
       definite slope of g2 against code.
     - ``make tia-sweep`` (g2 and IIP3 against code at tt), recorded in
       ``doc/tia_sweep.rst``
   * - R13
     - Four inversions in the search's sign chain, any of which sends the
       code to a rail.
     - minor
     - The logic's header states the sign of g2 that raises the code, and the
       calibration bench flags codes 0 and 63.
     - ``calibration`` bench
   * - R14
     - The detector's reading depends on when it samples after a steering
       edge.
     - minor
     - The integrator samples half a clock after each steering edge.
     - a run with the sampling instant moved by one clock phase is not built
       yet

Cases from a second review of the plan
--------------------------------------

A second reading of the plan and the specification, without simulation, gave
four more cases. Each was checked against the first cut at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - With both devices at their own g'' zero at the g2 zero, a code step
       changes g2 by (g''mp - g''mn) times half the step, which is zero to
       first order, so the search decides on detector offset and noise.
     - serious
     - The TIA is sized so that g2 crosses zero once with a definite slope.
       The third TIA version moves the summed common mode by about 1 mV per
       LSB at the zero, far above the detector's threshold, and has one zero
       in the DAC range at tt.
     - ``benches/tia_op.sp`` and ``make tia-sweep`` (one zero, slope per LSB);
       ``calibration`` open sweep at tt
   * - S2
     - All locked rows are judged on the schematic core, so a drawn core
       with wiring resistance and coupling could miss the gain row while CI
       stays green.
     - serious
     - Not built yet. Once the core is drawn, every transistor bench in
       ``signoff/bukira.toml`` takes the core netlist that CI extracts, and a
       configuration of kind analog holds its DRC and LVS. Listed in
       ``signoff/pending``.
     - not built yet
   * - S3
     - At ss_cold the 30 mV calibration step swings the drains by about
       0.2 V, leaving the devices in triode, so the common-mode shift no
       longer shows g2.
     - serious
     - The first cut switched the drains to the rails in calibration, which
       kept the devices saturated but calibrated at drain voltages the
       receiver never sees (IIP3 of -5.4 dBm at the found code). The drains
       now stay on their loads, the step is about 50 mV, and at tt the nMOS
       keeps 63 mV over its saturation voltage with the step on. A block run
       at ss_cold (``benches/tia_op.sp`` by hand with the sign-off tool's
       ss_cold model header and start-up settings, ideal biases, vbn 1.60 V)
       leaves the nMOS 68 mV over its saturation voltage with the step on at
       the upper zero, so the step alone does not push it into triode. The
       bias does: the branch current at code 40 falls to 16 uA and the shift
       has two zeros in the DAC range (near codes 6 and 21). Still open and
       listed;
       the bias plan at ss_cold belongs to the corner work.
     - ``benches/tia_op.sp`` (margin at tt; ss_cold by hand);
       ``calibration`` cal_code at ss_cold
   * - S4
     - The open sweep uses the same on-chip injector as the search, so an
       output-conductance mismatch between its source and sink moves both
       codes together and the code row cannot see it.
     - serious
     - Fixed. The logic has a fourth mode, external test (mode 3), which runs
       the test frames with the injector off. In that mode the calibration
       bench drives a balanced step of 200 uA, the injector's design current,
       equal and opposite into the two baseband nodes of each pair, timed by
       the chip's own steering, and walks the open sweep from the found code
       to the sign change of the direct shift. Because the shift is not
       purely quadratic, the size of the step moves the zero: a block run at
       tt puts it at code 44.4 with the injector and with a balanced 204 uA
       step, and at 42.2, 40.8 and 40.0 with 150, 100 and 60 uA. The sweep
       therefore keeps the injector's size, so that the row sees the
       injector's imbalance, the detector and the search against the same
       observable; the lower small-signal zero is a property of the TIA's
       sizing, recorded in ``doc/iip3_attempts.rst``.
     - ``calibration`` bench (cal_code on every sample at three corners);
       ``benches/step_balance.sp`` (block run, by hand)
