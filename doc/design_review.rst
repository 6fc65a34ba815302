Design review
=============

The plan was reviewed before design work, and the findings were folded into it.
This table keeps each failing case, how serious it was, what was done about it
and the test or run that now covers it. Runs named here are benches of
``signoff/bukira.toml`` unless they say otherwise. The crossings of the
specification's ranges are recorded in ``doc/crossings.rst``, and everything
still open is listed in ``signoff/pending``.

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
     - The vbn pin feeds a buffer's level stage through a divider that
       opens in power-down, every resistive path has an enable switch, the biases and string turn off, the logic's clock is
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
     - ``calibration`` bench (open sweep in external test mode);
       ``make comparator-offset-run`` (see R18)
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
     - wakeup figure of ``receiver`` with 1 nF blocks started discharged;
       the common mode still rings after done (R29)
   * - R12
     - A TIA sized without care has its g2 zero far from the IIP3 optimum, or
       two zeros, or none.
     - blocking
     - The TIA is sized so that g3 nearly cancels at the g2 zero, with a
       definite slope of g2 against code.
     - ``make tia-sweep CORNER=...`` (g2 and IIP3 against code at tt,
       ss_cold and ff_hot), recorded in ``doc/tia_sweep.rst``; still open at
       the corners (R16, R25)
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
     - The integrator samples at the end of each step and no-step clock,
       once the common mode has settled (see R18).
     - ``make sampling-instant-run`` moves the sampling instant by one clock
       phase (``doc/detector.rst``)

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
     - The core is drawn in Magic (``layout/core.tcl``). In
       ``signoff/bukira.toml`` it has its ``layout`` and ``extracted`` keys, so
       every transistor bench simulates the finger-merged extraction that CI
       makes, with capacitance only, and ``signoff/core.toml`` (kind analog)
       holds its DRC, LVS and conversion gain.
     - every bench of ``signoff/bukira.toml``; ``signoff/core.toml``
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

Cases from the review of the first cut
--------------------------------------

The first cut calibrated itself and received at tt only. A review that read
its netlists and ran single benches at the corners, and a second reading of
the resulting changes, gave the cases below. Runs named in the last column are
benches of ``signoff/bukira.toml`` or ``signoff/core.toml`` unless they say
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R15
     - No phases at ss_cold or ff_hot: the converters' inputs sit too low
       for their pairs at -40 C, and at ff_hot the latch swing falls to
       0.25 V with low R while the hold pair's built-in imbalance offsets
       the latch outputs.
     - blocking
     - Rebuilt: every CML tail mirrors one reference current set by a resistor
       of the loads' type, so the swing holds over the res corners; each latch
       output is AC-coupled into matched self-biased inverters; the hold
       pairs are symmetric and a kick cell pulls one master output low for
       about 3 ns after lo_en rises. Phases at every corner for 2fLO of 1 and
       2 GHz. The duty at ss_cold and 2fLO of 2 GHz is 0.186 to 0.191
       against 0.20 after fourteen recorded attempts
       (``doc/clockgen_attempts.rst``). The block divides at every crossing
       but misses the gap, duty or power rows at four of them
       (``doc/crossings.rst``). Both are on ``signoff/pending``.
     - ``clockgen`` at three corners for 2fLO of 1 and 2 GHz (rows phase_gap,
       duty_p1 to duty_p4, clock_startup, clock_power); gain and receive rows;
       ``make crossings``
   * - R16
     - The calibration's common-mode shift follows the large-signal bending
       of a device near triode, not g2, so its zero misses the IIP3 window
       at the extremes.
     - blocking
     - Open. The TIA's nMOS was widened to 216/1 um for gain (R22), which
       moves the shift's zero at tt from code 44.4 to 46.9, two codes below
       the IIP3 window (49 to 52), and at ff_hot leaves no code above
       +2 dBm. Drain shorts during the step cycles were tried with eight sets
       of sizes, step currents and vbn (S0 to S7 in
       ``doc/iip3_attempts.rst``). None gave a rising zero at ff_hot, and the
       best, S7, would drop the extracted core's gain at ff_hot to 14.03 dB
       against the locked 16 dB, so they were not adopted.
     - ``make tia-sweep CORNER=...`` at tt, ss_cold and ff_hot, recorded in
       ``doc/tia_sweep.rst``; iip3 and cal_code rows (on ``signoff/pending``)
   * - R17
     - At ss_cold the TIA's best IIP3 anywhere in the DAC range is +1.7 to
       +4.3 dBm.
     - blocking
     - Open. With MN 216/1 um the peak at ss_cold is +2.6 dBm at code 26
       alone (TIA sweep), and none of the drain-short sizes S0 to S7 raised
       it above -0.3 dBm (``doc/iip3_attempts.rst``).
     - ``make tia-sweep CORNER=ss_cold``; iip3 row at ss_cold (pending)
   * - R18
     - The detector decides 1 to 2 codes low at tt and alternates at
       ss_cold.
     - serious
     - Measured (``doc/detector.rst``): the sampling instant, 50 ns after each
       step edge, sat 3 to 5 LSB into the common mode's transient, and at
       ss_cold the standard-Vt integrator switches and comparator pair hardly
       conducted. The detector now samples at the end of each step and
       no-step clock, the comparator decides in the second half of the
       compare clock, and those switches and the pair are lvt. Error -0.29 LSB
       at tt and +0.09 LSB at ff_hot, but 0.85 LSB at ss_cold, where the
       common mode still rises at the sampling edge (open, with the first-cut
       TIA). The detector's block bench, with its step control tightened so
       that ngspice follows the comparator's regeneration, gives every known
       answer right at the three corners and the five crossings.
     - ``calibration`` at the three corners (eight samples in CI);
       ``make sampling-instant-run`` and ``make comparator-offset-run``,
       recorded in ``doc/detector.rst``: the planted 1 LSB offset left
       cal_code at 2 LSB, so the row does not catch it (on
       ``signoff/pending``)
   * - R19
     - The vbn buffer sits 52 mV below its pin at ss_cold.
     - serious
     - The vbn buffer is fed by a level stage and has a 320/2 um mirror.
       At ss_cold vbn sits at 1.51 V, 0.11 V below the supply, where the
       buffer's loop gain is 11 (``doc/low_supply.rst``). Two-stage buffers
       that reach the supply were tried before and rang inside the receiver
       (``doc/blocks/bias.md``).
     - ``calibration`` prints both buffers' errors at every bit;
       ``stability`` prints the loop gain
   * - R20
     - The noise and calibration benches use the tt mixer equivalent at
       every corner.
     - serious
     - Both benches now extract the equivalent in their own run, from an
       ideal-switch circuit with the corner's MIM, Rsw and phase duty
       (``doc/blocks/equivalent.md``, section "At the corners"). The tt
       equivalent had been off by 0.24 to 0.69 dB of NF and 0.24 to 1.67 dB
       of IIP3, mostly through the duty of 0.19 to 0.22.
     - ``noise`` and ``calibration`` at every corner
   * - R21
     - No schematic carried estimated wire loads.
     - serious
     - Wire capacitance from the floorplan (``doc/blocks/floorplan.md``) on
       the phase lines, RF pins, baseband nodes, bias lines, return and
       body node in ``spice/bukira.spice``. The drawn core carries its own
       extracted capacitance instead.
     - every row of ``receiver`` and ``calibration``
   * - R22
     - 1.1 dB of gain margin at tt and none measured at the corners.
     - serious
     - The TIA's nMOS went from 108/1 to 216/1 um. The conversion bench
       gives 18.0 to 18.6 dB on the schematic and 18.0 to 18.5 dB on the
       extracted core over the three corners (``doc/gain_corners.rst``).
     - core_gain in ``signoff/core.toml``; gain and receive rows
   * - R23
     - The switch's gate-source and gate-drain peaks leave nothing at ff,
       1.98 V, -40 C.
     - minor
     - Met: Vgs peaks at 1.895 V and Vgd at 1.925 V at ss, 1.98 V, -40 C,
       and 1.845 V and 1.867 V at ff, 1.98 V, -40 C (``doc/crossings.rst``).
     - ``rsw`` at the crossings (``make crossings``)
   * - R24
     - vbn 0.2 V below the lowest supply leaves no room for the pMOS gate at
       ss_cold.
     - blocking
     - The level stage sets vbn one replica Vgs above 0.55 vdd, 1.51 V at
       ss_cold, with one pin value (0.10 V) at every corner, so no trim rule
       is needed; the DAC moved five taps up (``doc/low_supply.rst``).
     - calibration bench (both buffers' errors)
   * - R25
     - Sizing for exact g3 cancellation at the g2 zero leaves g2 without
       slope.
     - blocking
     - Open. The slope at the shift's zero is 0.28 (tt), 0.50 (ss_cold) and
       0.82 (ff_hot) mA/V^2 a code, below the plan's 1 mA/V^2. With the
       drain shorts it reached 1.46 mA/V^2 a code at ss_cold but stayed
       below 0.6 at tt (S5 to S7 in ``doc/iip3_attempts.rst``, section "Why
       the slope stays small").
     - TIA sweep (slope at the zero)
   * - R26
     - Forcing a latch state in power-down draws 0.73 mA at ff_hot.
     - serious
     - The state is forced only by the kick after lo_en rises, which cannot
       act in power-down. Power-down current 1.36 to 1.39 uA at ff_hot with
       the new clock generator and detector (block runs of ``powerdown``).
     - powerdown row at ff_hot
   * - R27
     - A gap of 0 ps at half the supply still lets two switches conduct
       together.
     - serious
     - The phase that starts is delayed by one NOR gate against the one that
       ends. The gap at 30% of the supply is 5.9 to 24.7 ps over the three
       corners (row phase_gap, at least 5 ps), but 0.08 to 0.74 ps at ss,
       1.98 V, -40 C (``doc/crossings.rst``, on ``signoff/pending``).
     - ``clockgen`` at the three corners
   * - R28
     - Magic extracts one device a finger, which would more than double the
       sign-off's CPU time.
     - serious
     - ``make extract`` merges parallel fingers with Magic's own
       ``ext2spice merge aggressive`` into ``build/layout/core_merged.spice``,
       which the benches take through the ``extracted`` key; one receiver run
       at tt on it took 40 CPU-minutes with a 2 us receive window.
     - README bench table; CPU total printed by ``.ci/run``
   * - R29
     - The wake-up figure reads its final common mode from a window where it
       still drifts.
     - serious
     - The figure is failed (printed as 1000 us) when the common mode moves
       by more than 2 mV between the last two 200 ns windows, and the bench
       prints the common mode of every window after done. The ring after
       done came from the RF-pin hold, which held the pins 80 mV below the
       baseband. The hold is now a replica of a TIA branch, and at tt the
       common mode stays within 2.1 mV over 1.2 us after done (15.98 us,
       the same final value within 2 mV from a 0.6 us window). At ss_cold
       the 1.2 us run fails the guard by 0.1 mV, while a 2.4 us run gives
       15.98 us there, so the row stays on ``signoff/pending``.
     - wakeup row of ``receiver``; the runs in
       ``doc/integration_failures.rst``, section "Output common mode still
       ringing when the wake-up figure is read"
   * - R30
     - The IIP3 takes the mean of the two IM3 products.
     - minor
     - The calibration bench and ``make tia-sweep`` take the larger of the two
       products. The known-answer case (``tests/cases/kat_cubic.sp``) has equal
       products, so no test yet picks between unequal ones.
     - ``calibration``; ``make tia-sweep`` takes the larger product
   * - R31
     - CI may have two cores and 120 minutes, so about 200 CPU-minutes.
     - serious
     - Met. ``.ci/run`` prints its CPU total, and the clean-clone run of
       commit 2597ab2 printed 147.8 CPU-minutes (21.8 minutes on eight
       cores), down from 467.4. The calibration bench takes steps of at most
       10 ns with reltol 2e-3 (32% less CPU at tt) and reads the detector
       terms at the switch edges only, without the sweep over delays (about
       5 to 2.2 CPU-minutes at tt). The receiver runs with reltol 2e-3 (29%
       less in a 0.4 us run) and now takes 10 to 15 CPU-minutes against 40 to
       47. Which part of that drop came with the RF-pin hold change was not
       measured.
     - CPU total of ``.ci/run``

Cases from a review of the RF-pin hold
--------------------------------------

The RF-pin hold changed from a divider on each pin to a replica of a TIA
branch, and ``mix_on`` now rises when the logic enters its final state. A
reading of that change with short block runs on the schematic (ideal vbn and
vbp at each corner's calibrated code, decks outside the project) gave the
cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - A tone at the pins during the hold is rectified by the switch, whose
       conductance changes over the swing: the held level moves by -4.7,
       -15 and -47 mV at -10, -5 and 0 dBm at tt.
     - serious
     - Open. A transmission gate, or a linear resistor for the last part of
       the hold, would not rectify.
     - not covered; listed in ``signoff/pending``
   * - H2
     - The replica lacks the quarter of RLN on its nMOS drain, so ``rcm``
       sits 2.4, 4.8 and 3.8 mV above the baseband DC at the calibrated codes
       of tt, ss_cold and ff_hot, and 12 to 43 mV above it below a vbp of
       0.45 V at tt. Mismatch adds about 1 mV.
     - serious
     - Open. The schematic note now gives the offset. With the quarter RLN
       back the offset is under 1 mV but the pins are 57 mV short at 14 us,
       so a two-phase hold (fast replica, then the matched one for the last
       frames) is the next step.
     - ``receiver`` prints the output common mode of every window after done
   * - H3
     - ``mix_on`` rises one clock after the final code is latched, so the
       hold stops following vbp 100 ns after bit 0 changes, which can leave
       up to one code of baseband DC (3 to 5 mV) on the pins.
     - serious
     - Open, with H2. The hold needs about 1 us after the final code.
     - as H2
   * - H4
     - In restore mode the hold lasts only about 1.9 us, and the pins are
       still 194 mV (tt) and 313 mV (ss_cold) below the baseband when the
       mixer starts.
     - serious
     - Open. No bench runs the receiver in restore mode. A longer start state
       in restore mode would cover it.
     - not covered; listed in ``signoff/pending``
   * - H5
     - The replica's gates load the bias buffers (about 1.7 pF on vbp and
       0.46 pF on vbn).
     - minor
     - Added to the stability bench. The vbn buffer's margin falls from
       92.4 to 73.8 degrees at ff_hot and from 95.9 to 82.6 at tt.
     - ``stability`` at the three corners
   * - H6
     - The ``rsw`` bench checks the hold with vbp at 0.50 V at every
       corner, which starves the replica at ss_cold, and it has no TIA, so it
       cannot see an offset.
     - minor
     - Open. Its hold figures are printed only, and H2 is judged on the
       receiver.
     - ``rsw`` (printed figures)
   * - H7
     - After the hold ``rcm`` and the switches' well float, and the off
       switches leak and load the port.
     - minor
     - None needed. ``rcm`` floats at 0.93 to 1.49 V, the pin junction
       reaches 0.385 V of forward bias with 0.5 V at each pin, the switches
       leak 0.27 nA a pin at ff_hot and 1.7 nA in power-down, and they add
       18 to 26 fF a pin against about 215 fF of extracted pin wiring.
     - ``powerdown`` at ff_hot; ``receiver`` S11
   * - L1
     - Receiver gave 0.9 dB at ff, 1.62 V, 85 C: phases peaked at 0.77 of
       the supply into the drawn core; TIA in triode at vbn 1.60 V.
     - blocking
     - Bench drives extracted core; regular pull-up. TIA bias open.
     - ``gain_ff_lv_hot``, ``clockgen``
   * - L2
     - Documents read cal_code against the step's zero only, powerdown
       without layout capacitance, and the gate netlist as working logic.
     - minor
     - Each now names its reference or what it leaves out.
     - README, ``signoff/pending``
   * - L3
     - Builds of one commit ordered the extraction's capacitors differently;
       ss_cold gain spread 0.6 dB and wakeup flipped between runs.
     - serious
     - ``layout/extract.tcl`` sorts and renumbers them.
     - clean-clone sign-off runs
   * - L4
     - At 1.62 V the absolute 1.60 V vbn put the TIA in triode: 1.4 to
       2.8 dB of gain. Four attempts in ``doc/low_supply.rst``.
     - blocking
     - Level stage: replica nMOS on a 0.55 vdd tap; DAC five taps up.
       Phases at 1.62 V still cost about 1 dB.
     - ``gain_tt_lv_hot``, ``gain_ff_lv_hot``, receiver crossings
   * - V1
     - Review of the level stage: g2 zero at code 60.2 at ff, high R,
       1.98 V, 85 C, and 57.4 to 59.1 over eight seeds at ff_hot, within 4
       codes of the top.
     - serious
     - Open, in ``signoff/pending``. The zero's spread over the corners
       nearly fills the DAC; a larger replica would cut the seed spread.
     - ``calibration`` (code 59 at ff_hot, nominal die)
   * - V2
     - Review: with a 12-unit tail, vbn was 452 mV low at the first bit at
       ss_cold.
     - serious
     - The buffer's tail is 16 units and the level stage is separate. Not
       rerun on the review's start-up bench.
     - ``receiver`` at ss_cold (code 10 against a DC zero of 7 to 10)
   * - V3
     - Review: bias_buffer draws 0.85 uA in power-down at ff_hot, mostly
       the leaking lvt mirror of the vbp buffer.
     - minor
     - None; well inside the 5 uA row.
     - ``powerdown``
   * - V4
     - Review: the vbn pin now sources about 2 uA and sets an offset on
       0.55 vdd, which the pin description did not say.
     - minor
     - The README and the pin table of the bias note say so.
     - documents
   * - L5
     - Core note set the vbn pin at 1.60 V: nMOS gates at 1.754 V at tt
       (op of bias_buffer). Pin current given as sunk.
     - serious
     - Pin at 0.10 V through 10 kohm; it sources about 2 uA.
     - documents
