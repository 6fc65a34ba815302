Detector
========

The detector tells the search logic the sign of g2. It reads the summed common
mode of the four baseband nodes (bbip, bbin, bbqp, bbqn) with and without the
calibration step, over eight step cycles, and the comparator decides at the
end of each frame whether the common mode is higher without the step (a
positive g2, which raises the code).

It is made of four cells and one upper level:

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
   * - ``det_integrator``
     - four 1 pF sampling capacitors with the bottom plate on a baseband node,
       a 167 fF feedback capacitor (CF), a 2 pF auto-zero capacitor, the plate
       switches and the control gating
   * - ``det_ota``
     - folded-cascode OTA with a pMOS input pair near vref
   * - ``det_reference``
     - vref at 4/9 of the supply (0.80 V at 1.8 V, 0.72 V at 1.62 V)
   * - ``det_strongarm``
     - StrongARM comparator with a NAND output latch
   * - ``detector`` (SPICE)
     - a signal integrator on the baseband nodes, a replica integrator with
       its inputs on vss, and the comparator between their outputs

While sum is low the plates sit on vref and track the baseband nodes. While
sum is high they sit on the summing node, so each window adds
Cs/CF = 6 times the change of each node to the output. Over four nodes and
eight cycles the nominal gain is 192, so one microvolt of shift a node and
cycle gives 0.19 mV between the two outputs. The replica sees the same switch
charge and the same vref, so only what the baseband nodes add reaches the
comparator.

Frame timing
------------

A frame is 23 clocks of 10 MHz (the logic's header gives the whole wake-up).
Clock n starts at the rising edge n of the frame.

.. list-table::
   :header-rows: 1

   * - Clocks
     - Step
     - Detector
   * - 0 to 3
     - off, code settles
     - plates on vref
   * - 4 to 5
     - off
     - auto-zero (az)
   * - 6, 8, ... 20
     - on, polarity alternating from cycle to cycle
     - plates on vref
   * - 7, 9, ... 21
     - off
     - sum high for the whole clock
   * - 22
     - off
     - comparator clocked in the second half

The plates leave vref on the edge that ends each step clock and leave the
summing node on the edge that ends each no-step clock, so both samples are
taken about 100 ns after the step moved. The steering signals src_p and snk_n
pass six kit clock delay buffers (``sky130_fd_sc_hd__clkdlybuf4s50_1``, 1.9 to
2.3 ns in all at tt, 3.1 to 3.9 ns at ss_cold) in ``step_delay`` between the
logic and the step drivers, so the plate switches open before the step moves
on the same edge. The first form used ``dlygate4sd3_1`` gates, whose 0.42/0.5 um
hvt pMOS conducts 0.47 uA at a Vgs of 0 in the kit's ss model, which put the
power-down current at the ss crossings over 5 uA (``doc/crossings.rst``). The frame keeps its 23 clocks, so the logic's done time does not
move.

Before this change sum rose and fell on the falling clock edges, so each
sample was taken 50 ns after a step edge, and the comparator fired in the
first half of clock 22.

Where the error came from
-------------------------

Finding R18 of the design review saw the search end 1 to 2 codes below the
shift's sign change at tt and decisions alternating from frame to frame at
ss_cold. Four sources were measured. The shift figures below are the summed
common mode without the step minus with it, a node and cycle, read from the
walk frames of the ``calibration`` bench (external test mode, the balanced
200 uA bench step) on the extracted core.

Settling after each step edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each step edge moves the common mode by several millivolts for tens of
nanoseconds, far more than the shift itself. The table gives the shift as it
reads at a fixed delay after the steering edge, at the two codes around the
zero (``shift at delay`` lines of the runs ``sim_cal_new_tt``,
``sim_cal_fin_ss_cold`` and ``sim_cal_new_ff_hot`` in the results below).

.. list-table::
   :header-rows: 1

   * - Corner, code
     - 20 ns
     - 50 ns
     - 70 ns
     - 90 ns
     - 75 to 95 ns mean
   * - tt, 41
     - +1124 uV
     - +1377 uV
     - +282 uV
     - +151 uV
     - +132 uV
   * - tt, 42
     - +385 uV
     - +690 uV
     - -66 uV
     - -173 uV
     - -185 uV
   * - ss_cold, 19
     - -3259 uV
     - -3810 uV
     - -1615 uV
     - -83 uV
     - -431 uV
   * - ss_cold, 18
     - -2705 uV
     - -2463 uV
     - -549 uV
     - +593 uV
     - +348 uV
   * - ff_hot, 46
     - -21719 uV
     - -7915 uV
     - -349 uV
     - +661 uV
     - +626 uV
   * - ff_hot, 47
     - -21118 uV
     - -8954 uV
     - -1738 uV
     - -1234 uV
     - -1160 uV

One LSB of shift, the change from one code to the next at the zero, is
about 310 uV at tt, 779 uV at ss_cold and 1784 uV at ff_hot. Read 50 ns after
the edge, as the old timing did, the shift is off by 3 to 4 LSB at tt and by
4 to 5 LSB at ss_cold and ff_hot, with the opposite sign at ss_cold and ff_hot
to tt. This was the largest error at every corner. The bench's own direct
shift was read over 20 to 45 ns before this change, inside the same
transient, so the bench and the detector were biased alike. At tt and ff_hot the common mode has
settled by 80 ns. At ss_cold it is still moving by about 60 uV a nanosecond at
90 ns, so even a sample at the end of the clock is not settled there.

Auto-zero at ss_cold
~~~~~~~~~~~~~~~~~~~~

With standard nMOS switches on the plates, on the summing node and on CF, the
auto-zero did not finish at ss_cold. A 0.71 V node with a 1.62 V gate at
-40 C leaves them close to off, and the summing node stayed 4 mV below vref
after auto-zero. Each plate transfer then dumps about 4 fC (1 pF times 4 mV),
which for four plates comes to about 100 mV at the output a window, and both
integrator outputs ran into a rail (0.14 V or 1.45 V) within a frame. The next frame started from the other side, which is
the frame-by-frame alternation of R18. In the ``detector`` bench at ss_cold
three of the six known answers were wrong (run
``signoff sim benches/crossings.toml detector --corner ss_cold -j 1``, first
timing change only, schematic). The five switches are now lvt devices. In a
hand run of the same deck with the lvt integrator the summing node stayed
within 1 mV of vref and the integrator differences of the first three
decisions (-6.6, +9.5 and -5.7 mV) had the right sign.

Comparator at ss_cold
~~~~~~~~~~~~~~~~~~~~~

With the integrator fixed, the calibration run at ss_cold decided 0 in every
frame, although the integrator difference was +48 and +83 mV at codes 19 and
18. A hand run of the comparator alone at ss_cold, both inputs near 0.71 V,
showed the standard-Vt input pair hardly conducting: neither output fell below
1.37 V within the 50 ns clock, so the NAND latch never changed. With an lvt
input pair the same run resolved +-2 mV and +-20 mV correctly. The pair is now
lvt.

Comparator offset and charge injection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One LSB of shift gives about 58 mV between the integrator outputs at tt
(0.18 mV a microvolt in place). Against this the comparator's offset is
small: a slow ramp about 0.8 V in the ``detector`` bench, with the step
control of section "Block bench at the corners", reads 0.00 mV of offset and
0.08 mV of hysteresis at every corner and crossing, which is the ramp's own
step. An earlier reading of -0.48 mV with a 1.5 mV memory at tt came from the
bench's 0.5 ns maximum step, which ngspice did not resolve. The
integrator's own threshold, which holds its charge injection not matched by
the replica, was -1.05 uV at tt in the same bench. The difference between the
two outputs at the start of integration was below 0.2 mV in every walk frame
of the final runs at the three corners. Neither comes near half an LSB.

Results
-------

All runs below are ``signoff sim signoff/bukira.toml calibration --corner C
--samples 0 -j 1 --out build/sim_cal_NAME`` on the extracted core (one die,
no mismatch samples). The detector's error is the shift at which its decision
changes, found from the integrator difference at the two walked codes around
the zero, taken against the bench's direct shift (75 to 95 ns) and given in
LSB of that shift.

.. list-table::
   :header-rows: 1

   * - Corner
     - Found code
     - Best code (walk)
     - cal_code error
     - IIP3 after calibration
     - LSB of shift
     - Detector error
     - Search frames agreeing with their own shift
   * - tt
     - 41
     - 41
     - 0 LSB
     - +0.03 dBm
     - 311 uV
     - -0.29 LSB
     - 6 of 6
   * - ss_cold
     - 20
     - 18
     - 2 LSB
     - +0.25 dBm
     - 779 uV
     - -0.85 LSB
     - 5 of 6
   * - ff_hot
     - 44
     - 46
     - 2 LSB
     - -4.86 dBm
     - 1784 uV
     - +0.09 LSB
     - 6 of 6

The runs are ``sim_cal_fin_tt``, ``sim_cal_fin_ss_cold`` and
``sim_cal_fin_ff_hot``. The last column compares each decision of the search
itself (calibrate mode, the on-chip injector) with the shift that the same
frame's step produced on the baseband nodes (``search frame`` lines).

At tt the detector is now right in every frame and the search lands on the
walk's best code. Its remaining error of -0.29 LSB follows from where it
samples: the common mode at the plate switches' edge (about 102 ns after the
step edge) reads 127 to 175 uV above its mean over 75 to 95 ns. Note
that the IIP3 at the found code fell to +0.03 dBm: code 42, one above the
shift's zero, gave +2.05 dBm in attempt 1 below, and code 43 gave +4.41 dBm in
the recorded runs. The shift's zero lies
below the IIP3 window of the TIA at tt, which the detector cannot mend.

At ss_cold the half-LSB target is missed. The detector follows the common
mode at its sampling edge, but the common mode is still rising there (from
-83 uV at 90 ns to about +270 uV at the edge at code 19), while the bench's
direct shift is the mean over 75 to 95 ns. The one search decision that
disagrees with its frame's shift (code 20, bit 2, -1.79 mV over 75 to 95 ns)
was not analysed further. Neither reading is the settled
shift at ss_cold, and a settled one would need a step clock longer than
100 ns.

At ff_hot the detector is right in every walk and search frame, yet the
search ends two codes below the walk's best code. The on-chip step's own
shift changes sign between codes 44 (+1.85 mV) and 45 (-1.49 mV), the bench's
balanced step between 46 (+0.63 mV) and 47 (-1.15 mV). The search measures
with the injector and the walk with the bench step, so the code error at
ff_hot comes from the difference between the two steps, not from the
detector. Whether that is the injector's imbalance or its size was not
measured.

Attempts on the detector's error, each on all runs with ``--samples 0``:

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss_cold
     - ff_hot
   * - 1: sampling at the end of each clock, steps behind six delay gates
       (``sim_cal_new_*``)
     - found 42, best 41, IIP3 +2.05 dBm, walk decisions right,
       error -0.22 LSB
     - found 21, best 19, IIP3 -0.90 dBm, integrator differences of -350
       to +434 mV alternating in sign from frame to frame, decisions all 1
     - found 44, best 46, IIP3 -4.86 dBm, walk decisions right (4 of 4),
       error +0.07 LSB
   * - 2: as 1 with lvt switches in the integrator (``sim_cal_lvt_*``)
     - found 41, best 41, IIP3 +0.03 dBm, search frames 6 of 6
     - found 20, best 18, IIP3 +0.25 dBm, comparator never resolved
       (every decision 0)
     - not run
   * - 3: as 2 with an lvt comparator pair (``sim_cal_fin_*``)
     - as 2
     - found 20, best 18, IIP3 +0.25 dBm, error -0.85 LSB
     - see the table above

The ff_hot search in attempt 1 ended two codes below the walk's best code
for the reason given above.

Recorded runs
-------------

Both runs are make targets outside CI. Each copies the tracked files into
``build/runs/NAME``, applies a patch from ``tests/runs`` whose first lines say
that it is a deliberate test bug, builds and runs the calibration bench at tt
with one die.

``make sampling-instant-run`` (``tests/runs/sampling_instant.patch``) puts sum
back on the falling clock edge, so the detector samples 50 ns after each step
edge, as before the change. At tt it found code 43 against a best code of 41
(cal_code error 2 LSB, at the row's limit), and the IIP3 after calibration
rose to +4.41 dBm against +0.03 dBm with the product. Two of the six search
decisions (codes 42 and 43, shifts of -140 and -438 uV) and two of the three
walk decisions were wrong, and the detector's error was about -1.7 LSB. The
better IIP3 shows that at tt the IIP3 window sits about two codes above the
shift's zero, and that the old sampling instant landed near it by its own
error. The run took 10.1 CPU-minutes.

``make comparator-offset-run`` (``tests/runs/comparator_offset.patch``) puts
58 mV, one LSB of shift at tt, in series with the comparator's replica input,
so the detector decides for a higher code down to a shift of -1 LSB.
At tt the search found code 43 against a best code of 41, two codes above
the run without the offset, and the IIP3 after calibration was +4.41 dBm.
The cal_code error of 2 LSB is still within the row (at most 2 LSB), so this
run does not reach its aim of moving cal_code over 2 LSB, and a 1 LSB
comparator offset is not caught by the cal_code row at tt. The search's last
two frames decided for a higher code at shifts of -137 and -436 uV (codes 42
and 43), which fits the detector's own -0.29 LSB plus the planted LSB
(about -400 uV). The run took
9.1 CPU-minutes.

The ``powerdown`` bench, which runs the synthesised logic with the delay
gates, gave 1.36 uA at ff_hot (``signoff sim signoff/bukira.toml powerdown
--corner ff_hot -j 1``, 7.7 CPU-minutes on a loaded machine). The same run on
a copy of the tree before these changes gave 1.365 uA in 6.2 CPU-minutes, so
the twelve delay gates and the lvt devices cost about 1.5 CPU-minutes there.
``make logic`` synthesises the changed logic.

What was not run
----------------

- No run with mismatch samples (``--samples 2`` or the sign-off's eight) was
  made, so the comparator's and the integrator's mismatch offsets are not
  known. With 58 mV a LSB at tt the comparator's input pair would need an
  offset of about 29 mV to reach half an LSB.
- The ``receiver`` bench was not run for these changes by themselves. The
  frame keeps its 23 clocks and the logic's done time did not move; the
  later sign-off runs give the wake-up figure in the README.
- The ``detector`` block bench and the crossings were run later on the final
  cells (section "Block bench at the corners").
- Before any change the bench was started at tt and ss_cold on this tree, and
  both runs were stopped unfinished after more than 20 CPU-minutes each. The
  figures for the old timing come from the sampling-instant run and from the
  shift read at 50 ns in the table above.
- Every figure here is from the schematic detector, logic and bias cells with
  the extracted core. Each calibration run took 9.5 to 10.2 CPU-minutes
  (user time, one thread).

Failure notes
-------------

Sampling inside the step's transient. The detector sampled 50 ns after each
step edge, while the summed common mode needs 70 to 100 ns to settle, so it
read a transient several LSB larger than the shift. Fixed by sampling at the
end of each clock, with the step held back by six kit delay gates.

Auto-zero left unfinished at ss_cold. The integrator's standard-Vt switches
at 0.71 V with a 1.62 V gate were nearly off at -40 C, the summing node kept
4 mV of error and both outputs ran into a rail every frame. Fixed with lvt
switches.

Comparator stuck at ss_cold. The standard-Vt input pair did not conduct
enough at 0.71 V to regenerate within the 50 ns clock, so the output latch
held its last value. Fixed with an lvt input pair.

Not fixed: the common mode is still settling at the sampling edge at ss_cold,
which leaves the detector 0.85 LSB off the bench's direct shift there. A step
clock of 150 ns would add 8 clocks to each frame (4.8 us over six frames) and
two clocks of 200 ns would add 16, both beyond the 18 us wake-up target, so
the settling of the TIA's common mode in calibration is the place to look.

Block bench at the corners
--------------------------

The ``detector`` bench drives the schematic detector through seven frames with
per-cycle shifts of +40, -40, +10, -10, 0, +2000 and -2000 uV a node and cycle,
and steps a second comparator alone through a ramp from -3 to +3 mV and back,
one decision every 100 ns. A positive shift must give a 1, and the zero shift
has no expected answer. It was run at the three sign-off corners and the five
crossings with ``signoff sim benches/crossings.toml detector --corner C -j 1
--out build/crossings/detector.C`` on commit 030cb70, which is commit a27e10b
with the step tolerances below.

Step control
~~~~~~~~~~~~

With the bench's 0.5 ns maximum step, ngspice integrated the comparator's
regeneration wrongly. We ran copies of the bench that differ only in step
control, with the comparator's inner nodes saved (decks in ``build/det_probe``,
run through ``signoff sim`` with a scratch configuration into
``build/probe_NAME``). The table gives the runs at tt.

.. list-table::
   :header-rows: 1

   * - Step control
     - Known answers wrong
     - Ramp offset
     - Ramp hysteresis
     - CPU time
   * - 0.5 ns maximum step, the bench before
     - 2 (+40 and -40 uV)
     - 0.00 mV
     - -0.56 mV
     - 2.2 min
   * - method=gear
     - 1 (+10 uV)
     - +2.40 mV
     - -0.40 mV
     - 1.8 min
   * - trtol=1
     - 1 (-10 uV)
     - 0.00 mV
     - -2.80 mV
     - 2.7 min
   * - method=gear and trtol=1
     - 0
     - -0.04 mV
     - -0.96 mV
     - 2.6 min
   * - 0.1 ns maximum step
     - 0
     - 0.00 mV
     - +0.08 mV
     - 6.9 min
   * - 20 ps steps forced 0.6 to 2.6 ns after each clock edge
     - 0
     - 0.00 mV
     - +0.08 mV
     - 4.7 min
   * - chgtol=1e-18
     - 0
     - 0.00 mV
     - +0.08 mV
     - 2.8 min
   * - chgtol=1e-18 and trtol=1, the bench now
     - 0
     - 0.00 mV
     - +0.08 mV
     - 5.5 min

The forced steps came from two sources driving only a resistor, whose
piecewise-linear corners every 20 ps made ngspice step through each
regeneration. At the first decision (+40 uV, an integrator difference of
-7.3 mV) with the 0.5 ns step, ngspice crossed the clock edge in one step and
then took steps of up to 0.42 ns. In one of them, from 1.53 to 1.95 ns after
the edge, outn went from 105 mV below outp to 200 mV above it, and the latch
set cmp low. The comparator's clock buffer and latch nodes also rang by about
50 mV from step to step around their rails. With 20 ps steps outn stays below
outp, the latch is set 2.0 ns after the edge, and cmp stays high. The
regeneration's time constant, from the ramp comparator in the 20 ps runs, is
about 95 ps at tt, 43 ps at ff, 1.98 V, -40 C and 0.8 to 1.7 ns at ss_cold. A
trapezoidal step longer than twice the time constant multiplies a growing
difference by a negative factor, so it turns the decision over.

ngspice's step control weighs each charge's error against reltol times the
charge, but never against less than reltol times chgtol (1e-14 C by default).
The comparator's nodes hold a few fC, so their errors did not limit the step.
gear and trtol=1 keep that floor, and each still got a known answer or the ramp
wrong. With chgtol=1e-18 alone the largest steps in the regeneration were 140
ps at tt and 46 ps at ff, 1.98 V, -40 C, and every figure matched the 20 ps
run. At ss, 1.8 V, 27 C with low R and C, where the regeneration is slower, it
still let 0.46 to 0.5 ns steps through, and one ramp decision at -0.20 mV came
out 1 between two 0s (offset -0.12 mV, hysteresis -0.16 mV). With trtol=1 as
well, the difference between outp and outn grows by at most 2.5 times in one
step while it is between 20 and 300 mV, at tt, ss_cold, ss, 1.8 V, 27 C and ff,
1.98 V, -40 C. The +-2 mV frames are the exception, where the difference jumps
with the clock edge in steps of a few ps. That ramp then reads 0.00 and +0.08
mV. A 0.2 ns maximum step with chgtol=1e-18 also read 0.00 and +0.08 mV there
(4.8 CPU-minutes), but at tt it left steps of 0.14 ns, 1.5 time constants. A
plain 0.1 ns maximum step would be more than twice the time constant at ff,
1.98 V, -40 C. The forced steps covered only 0.6 to 2.6 ns after each edge,
while at ss_cold the comparator is still regenerating 45 ns after it. The bench
therefore sets chgtol=1e-18 and trtol=1, at 2.5 to 3 times the CPU time of the
old bench.

Decisions at the corners
~~~~~~~~~~~~~~~~~~~~~~~~

Each cell gives the decision and, in brackets, the integrator difference
(signal output minus replica output) 10 ns before the comparator clock. A 1 is
expected where the difference is negative.

.. list-table::
   :header-rows: 1

   * - Corner
     - +40 uV
     - -40 uV
     - +10 uV
     - -10 uV
     - +2 mV
     - -2 mV
     - 0
     - Wrong
   * - tt
     - 1 (-7.24 mV)
     - 0 (+6.44 mV)
     - 1 (-2.12 mV)
     - 0 (+1.31 mV)
     - 1 (-327 mV)
     - 0 (+338 mV)
     - 1 (-0.22 mV)
     - 0
   * - ss_cold
     - 1 (-6.68 mV)
     - 0 (+9.46 mV)
     - 1 (-5.83 mV)
     - 0 (+3.93 mV)
     - 1 (-318 mV)
     - 0 (+471 mV)
     - 0 (-1.03 mV)
     - 0
   * - ff_hot
     - 1 (-7.40 mV)
     - 0 (+6.29 mV)
     - 1 (-2.25 mV)
     - 0 (+1.16 mV)
     - 1 (-323 mV)
     - 0 (+337 mV)
     - 1 (-0.50 mV)
     - 0
   * - ss_hv_cold
     - 1 (-7.38 mV)
     - 0 (+6.54 mV)
     - 1 (-2.17 mV)
     - 0 (+1.32 mV)
     - 1 (-339 mV)
     - 0 (+343 mV)
     - 1 (-0.19 mV)
     - 0
   * - ff_lv_hot
     - 1 (-6.97 mV)
     - 0 (+6.22 mV)
     - 1 (-2.03 mV)
     - 0 (+1.27 mV)
     - 1 (-298 mV)
     - 0 (+322 mV)
     - 1 (-0.25 mV)
     - 0
   * - ff_hv_cold
     - 1 (-7.63 mV)
     - 0 (+6.50 mV)
     - 1 (-2.33 mV)
     - 0 (+1.20 mV)
     - 1 (-342 mV)
     - 0 (+346 mV)
     - 1 (-0.47 mV)
     - 0
   * - ss_low_rc
     - 1 (-7.16 mV)
     - 0 (+6.52 mV)
     - 1 (-2.07 mV)
     - 0 (+1.38 mV)
     - 1 (-318 mV)
     - 0 (+338 mV)
     - 1 (-0.06 mV)
     - 0
   * - ff_high_rc
     - 1 (-7.25 mV)
     - 0 (+6.33 mV)
     - 1 (-2.15 mV)
     - 0 (+1.24 mV)
     - 1 (-328 mV)
     - 0 (+335 mV)
     - 1 (-0.35 mV)
     - 0

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold
     - Comparator offset
     - Hysteresis
     - Power
     - Off current
     - CPU time
   * - tt
     - -1.30 uV
     - 0.00 mV
     - 0.08 mV
     - 1.18 mW
     - 23 nA
     - 6.5 min
   * - ss_cold
     - -5.10 uV
     - 0.00 mV
     - 0.08 mV
     - 0.80 mW
     - 18 nA
     - 6.1 min
   * - ff_hot
     - -2.94 uV
     - 0.00 mV
     - 0.08 mV
     - 1.69 mW
     - 131 nA
     - 6.0 min
   * - ss_hv_cold
     - -1.11 uV
     - 0.00 mV
     - 0.08 mV
     - 1.39 mW
     - 24 nA
     - 6.5 min
   * - ff_lv_hot
     - -1.51 uV
     - 0.00 mV
     - 0.08 mV
     - 1.00 mW
     - 103 nA
     - 6.4 min
   * - ff_hv_cold
     - -2.64 uV
     - 0.00 mV
     - 0.08 mV
     - 1.70 mW
     - 25 nA
     - 6.7 min
   * - ss_low_rc
     - -0.38 uV
     - 0.00 mV
     - 0.08 mV
     - 1.40 mW
     - 23 nA
     - 6.3 min
   * - ff_high_rc
     - -2.06 uV
     - 0.00 mV
     - 0.08 mV
     - 1.02 mW
     - 27 nA
     - 6.7 min

All 48 known answers have the right sign, so no decision failed at any corner
or crossing. The threshold is the shift at which the integrator difference
crosses zero, from the +-40 uV frames. The comparator's offset and hysteresis
read 0.00 and 0.08 mV everywhere. The ramp moves 0.08 mV from one decision to
the next, so both are below what the bench resolves. The -0.48 mV offset and
1.5 mV memory at tt under "Comparator offset and charge injection" were taken
with the 0.5 ns step, which the runs above show to be unreliable for the
comparator.

At ss_cold the zero-shift decision is 0 although the integrator difference is
-1.03 mV. In the copy of the bench with the inner nodes saved
(``build/probe_det_chgtrtol_ss_cold``) the comparator had not resolved it when
the bench reads cmp, 40 ns after the clock edge (outp 1.06 V, outn 0.75 V).
The latch was set 45 ns after the edge, within the 50 ns clock. The known
answers there, with 4 to 9 mV at the inputs, set it 32 to 39 ns after the
edge, against about 2 ns at tt. The comparator therefore has little time to
spare at ss_cold, though half an LSB of shift there gives about 80 mV, far
more than these inputs.

Also at ss_cold the integrator differences do not scale with the shift. The
frames of +10 and -10 uV gave -5.83 and +3.93 mV, against -6.68 and +9.46 mV
for +40 and -40 uV. This was not looked into.
