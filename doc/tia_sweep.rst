TIA sweep at tt
===============

These figures come from the schematic of the TIA at tt (1.8 V, 27 C), in one run
of ``benches/tia_sweep.sp`` (plain ngspice 45, about 20 s) with vbn = 1.65 V,
ideal bias sources and the mixer equivalent's tt defaults (Rsw = 14.2 ohm). The
code sets vbp = 0.10 V + code x 10 mV. IIP3 is referred to the power available
from the 100 ohm source, from two tones of -25 dBm each at 3 and 4 MHz, measured
at every second code and at every code within 4 of the calibration's zero. The
common-mode shift is that of the calibration: inputs with the step on minus with
it off, gates held, drains on their loads, mixer side open. Device g2 is
g'mp - g'mn of replicas of MN1 and MP1 at the receive operating point, with the
gate alone moved.

.. list-table::
   :header-rows: 1

   * - Code
     - vbp (V)
     - CM shift (uV)
     - Device g2 (mA/V^2)
     - IIP3 (dBm)
   * - 0
     - 0.10
     - -38758
     - -0.27
     - -10.7
   * - 10
     - 0.20
     - -27447
     - 0.63
     - -11.0
   * - 20
     - 0.30
     - -6202
     - 3.93
     - -11.4
   * - 24
     - 0.34
     - -2214
     - 7.46
     - -10.3
   * - 28
     - 0.38
     - -3839
     - 9.79
     - -2.2
   * - 32
     - 0.42
     - -6037
     - 1.89
     - -6.8
   * - 36
     - 0.46
     - -3672
     - -2.08
     - -3.7
   * - 38
     - 0.48
     - -2042
     - -3.14
     - -1.3
   * - 40
     - 0.50
     - -784
     - -4.00
     - +1.4
   * - 41
     - 0.51
     - -314
     - -4.38
     - +2.9
   * - 42
     - 0.52
     - +82
     - -4.73
     - +4.5
   * - 43
     - 0.53
     - +435
     - -5.05
     - +6.6
   * - 44
     - 0.54
     - +770
     - -5.34
     - +9.7
   * - 45
     - 0.55
     - +1108
     - -5.60
     - +12.7
   * - 46
     - 0.56
     - +1462
     - -5.83
     - +8.7
   * - 48
     - 0.58
     - +2260
     - -6.21
     - +4.5
   * - 50
     - 0.60
     - +3227
     - -6.46
     - +1.98
   * - 54
     - 0.64
     - +5778
     - -6.60
     - -1.5
   * - 62
     - 0.72
     - +13106
     - -5.62
     - -6.4

The common-mode shift changes sign once in the DAC range, at code 41.8, so the
calibration has exactly one zero to find and settles on code 42. The window
where IIP3 >= +2 dBm spans codes 41 to 48, with its peak of +12.7 dBm at code 45,
and IIP3 at code 42 is +4.5 dBm. The specification's +2 dBm after calibration
is met at tt with 2.5 dB to spare, and the +6 dBm stretch is missed by 1.5 dB.
The peak lies 3 codes above the calibrated code.

Near the zero the shift moves by about 450 uV a code at each node, and the step
at each node is 45 mV. Below the zero the shift stays negative, but it comes
back to -2.2 mV near code 24, where the stack is close to triode. That is the
nearest approach to a second zero and must be watched at the corners.

The replicas' own g2 crosses zero near codes 5 and 33, and IIP3 there is poor
(-5.8 dBm at code 34). With the drains on their loads the calibration also sees
the drain swing and the even-order terms that come with it, so its zero falls
8 codes above the zero of the gate-only g2. That offset is what puts the
calibrated code next to the IIP3 peak. In side runs the intermodulation product
was compressive below the peak and expansive above it, so the peak is where the
devices' expansive third-order term cancels the compression of the drains.

No other corner has been run.
