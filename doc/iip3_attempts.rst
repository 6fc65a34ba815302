IIP3 attempts at tt
===================

The calibration must land on a code where the in-band IIP3 is at least +2 dBm
(the specification's row, +6 dBm stretch). Each attempt below changed the TIA
(``cells/tia.sch``) and was judged with ``benches/tia_sweep.sp`` on the
schematic at tt (1.8 V, 27 C) with vbn = 1.65 V. The calibrated code is the
nearer code to the sign change of the calibration's common-mode shift, and the
IIP3 figures are referred to the power available from the 100 ohm source with
two tones of -25 dBm at 3 and 4 MHz.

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
