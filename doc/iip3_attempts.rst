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

Small-signal calibration with drain shorts
------------------------------------------

Finding R16 of the design review replaces the large-signal step with a
small-signal one. These attempts gave each TIA two switches on ``short``, one between the
nMOS drains (pfet_01v8, 120/0.15 um) and one between the pMOS drains
(nfet_01v8, 40/0.15 um). While the gates are held, a differential step then
leaves the drains where they sit at rest. The differential drain voltage during
a step is 6% of the differential input step at tt and 19% at ss_cold (at
the zero, ``benches/tia_sweep.sp``, final sizes). Off, the two switches cost 0.001 dB of TIA
gain at 5 MHz (``benches/tia_op.sp`` at tt, code 40, with and without the
switches in a copy of the netlist).

Every run below is ``benches/tia_sweep.sp`` on the schematic, plain ngspice
with ``benches/.spiceinit``. The screening runs used copies of the bench and
the netlist in ``build/`` with the sizes changed, the replica loop left out and
IIP3 taken only at the codes next to the last zero. A zero is "rising" when
the shift goes from negative to positive as the code rises, which is the
orientation the search logic needs (a positive g2 raises the code). A
"falling" zero makes the search run away from it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss_cold
     - ff_hot
   * - S0
     - drain shorts added, sizes unchanged (MN 216/1, MP 800/1), vbn 1.50 V
     - no zero; IIP3 peak +7.3 dBm at code 40
     - one zero at 5.0, at the edge of triode, IIP3 there -11.1 dBm;
       peak -0.3 dBm
     - no zero; peak +9.5 dBm at code 62
   * - S0'
     - as S0, vbn 1.60 V (the receivers' pin value)
     - one zero at 38.5, falling, stack 48 mV inside triode with the step on,
       IIP3 -9.4 dBm; conversion gain 17.01 dB
     - not run
     - not run
   * - S1
     - screening: MN 27 to 216 um at L = 0.5 and 1 um, MP 400 to 1600 um at
       L = 0.5 and 1 um, vbn 1.45 and 1.55 V
     - rising zeros only with MP/MN of 11 or more; slope -0.3 to -0.6 mA/V^2
       a code
     - rising zero in most cases, slope -0.8 to -1.5 mA/V^2 a code, IIP3 at
       the zero -0.2 to -7 dBm
     - no rising zero in saturation for any size; the zeros found lie within
       100 mV of triode and fall
   * - S2
     - screening: MN at L = 0.15 to 0.35 um, 24 to 54 um wide
     - no rising zero, or one with a slope under 0.05 mA/V^2 a code
     - not run
     - not run
   * - S3
     - step current 0.5 and 0.25 times (RJS and RKS both longer)
     - zero moves by under 1 code
     - the same
     - still no rising zero
   * - S4
     - MN 108/1, MP 1200/1, vbn 1.50 V
     - zeros at 29.0 (falling) and 41.9 (rising, -0.40 mA/V^2 a code);
       IIP3 +1.2 dBm at the zero, peak +8.7 dBm at code 38
     - one rising zero at 12.9, IIP3 -1.1 dBm
     - one falling zero at 51.3; device g2 still +1.4 mA/V^2 at code 62,
       IIP3 peak +13.4 dBm at code 60
   * - S5
     - MN 144/1, MP 1600/1, vbn 1.50 V (kept for S6 and S7)
     - zeros at 33.4 (falling) and 40.5 (rising, -0.55 mA/V^2 a code);
       IIP3 +8.6 dBm at the zero, window 39 to 44
     - one rising zero at 12.9 (-1.46 mA/V^2 a code), IIP3 -3.2 dBm,
       peak -1.3 dBm
     - one falling zero at 56.3, IIP3 -3.6 dBm, peak +9.3 dBm at code 62
   * - S5 variants
     - MN/MP 126/1400, 162/1800, 156/1600; Cc of the pMOS 43 pF; loads at 0.9
     - IIP3 at the zero +4.5, +3.0, -1.9, +8.3, +6.2 dBm
     - IIP3 at the zero -2.8 to -5.1 dBm
     - 156/1600 with a 12 mV DAC step: rising zero at 53.2 with +12.9 dBm, but
       a falling one 4.4 codes below it; the others have no rising zero
   * - S6
     - S5 with the step current 1.43 times (RJS 5.81 um, RKS 10.92 um)
     - zeros at 33.6 (falling) and 40.3, 0.59 mV of summed shift a code,
       IIP3 +8.4 dBm; the search's first test at code 32 lies below both
     - zero 12.5, IIP3 -4.1 dBm, worst margin over Vdsat 99 mV with the
       step on
     - one falling zero at 56.8, IIP3 -2.2 dBm there, peak +9.3 dBm at
       code 62

   * - S7
     - S6 with vbn 1.45 V
     - zeros at 30.5 (falling) and 34.7 (rising), either side of code 32
       where the search starts; IIP3 +6.4 dBm at the zero, window 34 to 38
     - zero 7.1, IIP3 -3.7 dBm, peak -0.6 dBm
     - one falling zero at 53.6, IIP3 -0.4 dBm; device g2 zero at 59.9, inside
       the window of 56 to 62

The slope target of 1 mA/V^2 a code is met at ss_cold and missed at tt, and
ff_hot has no usable zero at all. S7 was not adopted. Its core, redrawn and
extracted, gives 18.13, 19.63 and 14.03 dB of conversion gain at LO 1 GHz at
tt, ss_cold and ff_hot (``signoff sim signoff/core.toml conversion``), so the
locked core_gain row, met by the present TIA, would fail at ff_hot, and a
search at ff_hot would run away from the falling zero to the end of the DAC
range. The present TIA (MN 216/1, MP 800/1, drains on their loads in
calibration) stays, and the drain shorts stay on the pending list.

The runs of S0, S6 and S7 were ``make tia-sweep CORNER=...`` with a version of ``benches/tia_sweep.sp`` that measures the shift with the drains shorted,
with the bench's vbn set as named; S0' and the screening used copies. That
version of the bench and the copies are not kept in the project.

Why the slope stays small
~~~~~~~~~~~~~~~~~~~~~~~~~

Moving vbp by one code moves Vsg of the pMOS by -gmn/g1 of the step and Vgs of
the nMOS by -gmp/g1 of it, so the slope of g2 = g'mp - g'mn is
(g''n gmp - g''p gmn)/g1 a volt. With the third-order terms cancelled
(g''n = -g''p) it is -g''p, so 1 mA/V^2 for a 10 mV code needs g''p of about
100 mA/V^3 and g''n of about -100 mA/V^3. Device runs on single fingers
(nfet_01v8_lvt 6 um, pfet_01v8_lvt 5 um, Vds 0.4 and 0.5 V, DC sweeps at the
three corners, in ``build/``) show that the lvt nMOS reaches a negative g''
only above about 4 to 8 uA/um, and then gives at most 0.15 to 0.3 mA/V^3 a uA
of drain current, which is 25 to 50 mA/V^3 at 150 uA a branch. A larger g''p
then only adds g3. At a fixed current the slope a code grows with the DAC step
instead, which we have not changed yet.

The same runs show why ff_hot has no rising zero. The lvt pMOS has a much
larger slope factor than the lvt nMOS (gm/I of 14 to 16 against 21 to 24 at
0.1 uA/um), so g'mn rises faster with the current than g'mp unless the nMOS is
well into strong inversion. At 85 C and the ff corner the nMOS is never far
enough into strong inversion within the stack's headroom, so g2 either rises
with the code or stays positive and tends to zero at low current. With MP/MN of
11 it stays at +0.3 to +2 mA/V^2 above code 56, and the IIP3 peak lies at the
top of the range (+9.3 dBm at code 62). The devices' own g2, with the gate alone
moved, does cross zero inside the IIP3 window (code 59.9 in S7), so what tips
the shift is the drain terms that the moving sources bring in while the drains
are held. A calibration that also moves the drains with the sources, or a
replica that excludes those terms, would be the next thing to try.
