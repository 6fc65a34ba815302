IIP3 attempts at tt
===================

The calibration must land on a code where the in-band IIP3 is at least +2 dBm
(the specification's row, +6 dBm stretch). Each attempt below changed the TIA
(``cells/tia.sch``) and was judged with ``benches/tia_sweep.sp`` on the
schematic at tt (1.8 V, 27 C) with vbn = 1.65 V. The calibrated code is the
nearer code to the sign change of the calibration's common-mode shift, and the
IIP3 figures are referred to the power available from the 100 ohm source with
two tones of -25 dBm at 3 and 4 MHz. These runs, like every block bench run by
hand before 2026-12-22, used plain ngspice without the ``ngbehavior=hsa``
setting of the sign-off tool (now in ``benches/.spiceinit``) and a plain 1 us
window; see ``doc/integration_failures.rst``. They have not been rerun.

.. list-table::
   :header-rows: 1

   * - Version
     - Change
     - Calibrated code (zero)
     - IIP3 at that code
     - Peak IIP3 (code)
     - Run
   * - First cut
     - none (drains on the rails in calibration, MN 32/0.5, MP 150/0.5)
     - 34 (34.2)
     - -5.4 dBm
     - +11.4 dBm (48)
     - ``benches/tia_sweep.sp``, 2026-12-21
   * - Attempt 1
     - drains left on their loads in calibration (rail switches removed),
       L = 1 um, MN 108/1, MP 500/1, loads 2.0 and 2.4 kohm, step injector
       current raised 1.6 times
     - 42 (41.8)
     - +4.5 dBm
     - +12.7 dBm (45)
     - ``benches/tia_sweep.sp``, 2026-12-21
   * - Attempt 2
     - MP 600/1 (nf = 120), both loads shortened to 0.88 of attempt 1,
       RJS and RKS shortened to 0.72, which raises the step current 1.25 times
     - 44 (44.2)
     - +12.3 dBm at 44, +9.1 dBm at 43, +6.8 dBm at 42
     - +12.3 dBm (44)
     - ``benches/tia_sweep.sp``, 2026-12-21
   * - Attempt 3
     - loads 2.2 and 2.7 kohm (RLN 8.3 um, RLP 10.5 um), vbn 1.57 V,
       MP 800/1 (nf = 160), step current 0.7 times attempt 2's (RJS and RKS
       lengthened 1.43 times), Co 29 pF, Cc of the pMOS 29 pF
     - 40 (40.2)
     - +10.2 dBm at 40, +5.7 dBm at 39, +2.8 dBm at 38
     - +10.2 dBm (40)
     - ``benches/tia_sweep.sp``, 2026-12-21

Attempt 1 met the +2 dBm row in this bench, with the zero inside the window of
codes 41 to 48, but only 0.8 codes above its lower edge. In the whole receiver
at tt (``benches/calibration.sp``, schematic, nominal sample) the directly
measured shift changed sign between codes 40 and 41, about one code lower than
here, and the detector's offset of +0.3 to +0.7 mV a node ended the search one
code lower again, at code 40. The two-tone IIP3 there was +1.7 dBm (-7.4 dBm at
the reset code 32), so the row was missed.

Attempt 2 moves the calibration's zero up by 3.4 codes against the window,
which now spans codes 40 to 50. The zero sits on the IIP3 peak, so a search that
ends one or two codes low still reads +9.1 or +6.8 dBm in this bench. The price
is gain at the calibrated code, 16.8 dB against 17.8 dB, because the lower loads
are what move the peak up to 170 uA. If the receiver again lands about two codes
below this bench's zero, at code 42, the branch carries 194 uA there and the
gain is 17.6 dB.

The sizes of attempt 1 came from side runs on a parametrised copy of the cell,
which are not kept in the project. They showed the following, all at tt:

- With the drains on the rails the IIP3 peak sat 10 to 14 codes above the
  calibration's zero for every sizing tried (nMOS 32 to 90 um, pMOS 150 to
  440 um, L of 0.5 and 1 um) and for vbn from 1.55 to 1.70 V. vbn moves the
  zero and the peak together.
- Leaving the drains on their loads moved the zero up by 3 codes at L = 0.5 um
  and by 6 to 11 codes at L = 1 um, to within about 4 codes of the peak.
- A larger step moves the zero further up (the shift is not purely quadratic at
  45 mV). It also brings the compressed nMOS to within 47 mV of its Vdsat at
  tt, which is the weak point of this attempt.
- Lower loads raise the current at which the peak occurs, and wider devices
  keep g1 up at that current.

The side runs for attempt 2 were made on copies of the netlist with one or two
sizes changed, all with ``benches/tia_sweep.sp`` at tt. Taking the offset of the
zero from the IIP3 peak (attempt 1: 3.2 codes below it), they showed:

- MP at 400, 500 and 600 um put the zero 5.1, 3.2 and 1.6 codes below the
  peak. The peak itself moves up by about one code a 100 um.
- MP at 700 um (with the larger step below and loads of 0.88 or 0.94) lifts
  the shift's bump near code 24 above zero, which gives three zeros in the DAC
  range. 600 um is the widest we kept.
- RJS and RKS at 0.83 and 0.72 of their length (step current about 1.1 and
  1.25 times attempt 1's) move the zero up by 1.2 and 2.5 codes and leave the
  IIP3 unchanged. The larger step also pushes the bump down.
- With MP at 600 um and the larger step, the zero lands 0.7 codes above the
  peak, but the calibrated code (47) carries only 138 uA (g1 4.1 mS, gain
  16.4 dB). Loads of 0.88 move the peak up to 170 uA and the zero with it, and
  loads of 0.94 put the peak at 158 uA. Widening MN to 126 um lowers the peak's
  current and moves the zero down against it.

Attempt 3 raises the TIA's differential gain at 5 MHz at the calibrated code
from 16.8 dB to 19.2 dB (20.0 dB two codes lower, where the receiver's search
may stop). The target was 21 dB, and it was not reached with the zero kept two
codes inside the IIP3 window. The window is now codes 38 to 44 and the zero sits
at 40.2, on the IIP3 peak. The receiver run that read 12.4 dB used attempt 1's
TIA (17.8 dB), so this attempt adds only about 1.4 dB there, and Z_B has risen
from 114 to 125 ohm a node, which worsens the port match. The receiver's 16 dB
row will still be missed by about 2 dB.

The side runs were made on copies of the netlist with some sizes changed, all
with ``benches/tia_op.sp`` and ``benches/tia_sweep.sp`` at tt. They showed what
limits the gain:

- The calibration's zero falls where the nMOS that the step compresses comes
  close to triode (within 0 to 90 mV of its Vdsat). Longer loads at
  vbn = 1.65 V therefore move the zero to a lower current, and the gain at the
  zero hardly rises. Loads of 1.43 times attempt 2's put the zero at code 54
  (80 uA, 15.0 dB), and a longer RLP alone put it at code 30 with both devices
  in triode.
- Lowering vbn gives the nMOS that headroom back and moves the zero to a higher
  current, but at 1.55 V and below the shift's bump near code 25 crosses zero,
  and the only zero left lies with both devices in triode. 1.57 V is the lowest
  vbn we kept.
- A smaller step also frees headroom and moves the zero to a higher current,
  but it moves the zero down against the IIP3 peak (0.6 times the step put it
  2.2 codes below the peak). A wider pMOS moves it back up, about one code for
  each 100 um.
- Widening MN to 162 um gave 20.5 dB (vbn 1.58 V) and 21.3 dB (vbn 1.55 V,
  Z_B 98 ohm), but the zero fell 3 to 4 codes below the IIP3 peak. Lifting it
  back with a larger step left the compressed nMOS in triode, and a wider pMOS
  moved the peak up with the zero. The best of these kept 20.1 dB with the zero
  on the lower edge of the window, and a search stopping two codes low would
  read -0.5 dBm.
- The window narrows and the peak drops as the gain rises, because the drains
  swing further: 11 codes and +12.3 dBm at 16.8 dB, 7 codes and +10.2 dBm at
  19.2 dB, 5 codes and +8.7 to +10.4 dBm at 19.5 to 20.1 dB.
- Co of 20 pF instead of 9.1 pF adds 0.5 dB and leaves the calibration alone,
  because the step sees only the drains.

Whole-receiver runs of attempt 3
--------------------------------

Attempt 3 was then run in the whole receiver at tt (``calibration`` bench
through ``signoff sim``, schematic, nominal sample, 2026-12-21). The vbn buffer
sits about 6 to 8 mV below its pin, and the vbp buffer a few mV above the DAC.

.. list-table::
   :header-rows: 1

   * - vbn pin
     - Shift along the open sweep
     - Found code, best code of the sweep
     - IIP3 before, after
   * - 1.57 V
     - the zero near code 40 is gone (the shift peaks at -0.6 mV a node
       there); the only zero is the bump's, between codes 26 and 27
     - 25, 26
     - -8.5 dBm, -3.0 dBm
   * - 1.60 V
     - falls steadily from +11 mV at code 24 to -2 mV at 48, one zero
       between 43 and 44
     - 43, 43
     - -9.1 dBm, +4.5 dBm

The vbn pin is therefore set to 1.60 V in every bench. At 1.57 V the attempt is
too close to the bump, so a few mV of buffer offset remove the wanted zero.

The IIP3 figures in this section were read 1.7 to 1.9 us after done, while the
pMOS gate bias still settled through Rc and Cc; see "IIP3 read while the bias
still settled" in ``doc/integration_failures.rst``. The calibration bench now
reads them through a 2 us Hann window that starts 2.5 us after done.

Step size and the place of the zero
-----------------------------------

``benches/step_balance.sp`` (one TIA at tt with ideal biases and vbn at
1.60 V, run by hand from ``benches/`` with its ``.spiceinit``, so with the
sign-off tool's ``ngbehavior=hsa``, on 2026-12-22) reads the zero of the summed
step shift with the on-chip injector and, with the injector off, with ideal
balanced steps from the bench.

.. list-table::
   :header-rows: 1

   * - Step
     - Step at a node near the zero
     - Zero of the shift
   * - on-chip injector
     - 49 mV
     - code 44.4
   * - balanced, 204 uA
     - 49 mV
     - code 44.4
   * - balanced, 150 uA
     - 33 mV
     - code 42.2
   * - balanced, 100 uA
     - 21 mV
     - code 40.8
   * - balanced, 60 uA
     - 12 mV
     - code 40.0

The injector and a balanced step of the same size agree to within 0.05 codes at
the nominal sample, so the injector's own imbalance is small there. The size of
the step moves the zero by more than 4 codes, because the shift is not purely
quadratic; the small-signal zero of g2 in the calibration state is near code
40. The step of attempt 3 was chosen to put the search's zero on the IIP3 peak
of the plain-ngspice runs, so the open sweep of the calibration bench uses a
balanced step of the injector's size, and the row compares like with like.
