TIA sweep at tt
===============

These figures come from the schematic of the TIA at tt (1.8 V, 27 C), in one run
of ``benches/tia_sweep.sp`` (plain ngspice 45, 26 s) with vbn = 1.65 V, ideal
bias sources and the mixer equivalent's tt defaults (Rsw = 14.2 ohm). The code
sets vbp = 0.10 V + code x 10 mV. IIP3 is referred to the power available from
the 100 ohm source, from two tones of -25 dBm each at 3 and 4 MHz, measured at
every second code and at every code within 4 of the g2 zero. The common-mode
shift is that of the calibration: inputs with the step on minus with it off,
gates held, mixer side open. Device g2 is g'mp - g'mn of replicas of MN1 and MP1
at the receive operating point.

.. list-table::
   :header-rows: 1

   * - Code
     - vbp (V)
     - CM shift (uV)
     - Device g2 (mA/V^2)
     - IIP3 (dBm)
   * - 0
     - 0.10
     - -82.0
     - -2.22
     - -10.4
   * - 10
     - 0.20
     - -102.1
     - -2.27
     - -9.1
   * - 20
     - 0.30
     - -116.7
     - -2.07
     - -5.4
   * - 24
     - 0.34
     - -113.4
     - -1.38
     - -2.6
   * - 28
     - 0.38
     - -95.4
     - -0.19
     - -7.3
   * - 30
     - 0.40
     - -76.8
     - -0.08
     - -7.6
   * - 32
     - 0.42
     - -48.2
     - -0.39
     - -6.8
   * - 34
     - 0.44
     - -5.7
     - -0.90
     - -5.4
   * - 35
     - 0.45
     - +22.5
     - -1.19
     - -4.5
   * - 38
     - 0.48
     - +145
     - -2.07
     - -1.9
   * - 42
     - 0.52
     - +450
     - -3.13
     - +1.3
   * - 44
     - 0.54
     - +696
     - -3.59
     - +3.1
   * - 46
     - 0.56
     - +1033
     - -3.99
     - +5.6
   * - 48
     - 0.58
     - +1487
     - -4.31
     - +11.4
   * - 50
     - 0.60
     - +2082
     - -4.56
     - +5.9
   * - 52
     - 0.62
     - +2841
     - -4.73
     - +2.4
   * - 54
     - 0.64
     - +3773
     - -4.80
     - +0.0
   * - 62
     - 0.72
     - +8899
     - -4.27
     - -5.6

The common-mode shift changes sign once in the DAC range, at code 34.2, so the
calibration has exactly one zero to find. That zero does not fall in the window
where IIP3 >= +2 dBm, which spans codes 44 to 52 with its peak of +11.4 dBm at
code 48. At the zero IIP3 is -5.4 dBm, so at tt this TIA misses the
specification's +2 dBm after calibration by 7.4 dB. The calibrated code would
need to sit about 14 codes higher.

The devices' own g2 in the receive state never crosses zero. It is smallest near
codes 29 and 30, and IIP3 there is no better (-7.6 dBm). The peak at code 48
comes where the third-order term of Eq. 12 of the paper (g3 together with the
g2 squared interaction) passes through zero, not where g2 does. The shift of the calibration is taken
with the drains switched to the rails, and a side run with the replicas' drains
on the rails puts the devices' zero at code 31. The calibration state and the
receive state therefore see different g2.

At code 34 the IIP3 reads -3.8 dBm with tones of -35 dBm, so the -25 dBm tones
are not fully in the cubic region there. The table keeps -25 dBm to match the
calibration bench. No other corner has been run.
