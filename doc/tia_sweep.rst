TIA sweep at tt
===============

These figures come from the schematic of the TIA at tt (1.8 V, 27 C), in one run
of ``benches/tia_sweep.sp`` (plain ngspice 45, about 30 s) with vbn = 1.65 V,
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
     - -43401
     - -0.09
     - -10.5
   * - 10
     - 0.20
     - -27788
     - 1.06
     - -10.8
   * - 20
     - 0.30
     - -4889
     - 5.31
     - -10.9
   * - 24
     - 0.34
     - -1367
     - 9.93
     - -9.7
   * - 28
     - 0.38
     - -3781
     - 13.27
     - -2.0
   * - 32
     - 0.42
     - -6726
     - 6.03
     - -6.1
   * - 36
     - 0.46
     - -5001
     - 2.00
     - -2.0
   * - 38
     - 0.48
     - -3372
     - 0.67
     - +0.7
   * - 40
     - 0.50
     - -1944
     - -0.52
     - +3.5
   * - 41
     - 0.51
     - -1370
     - -1.07
     - +5.0
   * - 42
     - 0.52
     - -881
     - -1.59
     - +6.8
   * - 43
     - 0.53
     - -453
     - -2.09
     - +9.1
   * - 44
     - 0.54
     - -62
     - -2.57
     - +12.3
   * - 45
     - 0.55
     - +316
     - -3.01
     - +11.2
   * - 46
     - 0.56
     - +701
     - -3.43
     - +8.3
   * - 47
     - 0.57
     - +1106
     - -3.81
     - +6.3
   * - 48
     - 0.58
     - +1542
     - -4.17
     - +4.8
   * - 50
     - 0.60
     - +2545
     - -4.77
     - +2.5
   * - 54
     - 0.64
     - +5185
     - -5.55
     - -1.0
   * - 62
     - 0.72
     - +12982
     - -5.44
     - -6.0

The common-mode shift changes sign once in the DAC range, at code 44.2, so the
calibration has exactly one zero to find and settles on code 44. The window
where IIP3 >= +2 dBm spans codes 40 to 50, and its peak of +12.3 dBm is at code
44 itself. One and two codes below, where a search with the detector's offset
would stop, IIP3 is +9.1 and +6.8 dBm. The specification's +2 dBm after
calibration is met at tt with 10 dB to spare, and the +6 dBm stretch is met from
code 42 to 47.

Near the zero the shift moves by about 400 uV a code at each node, and the step
at each node is 56 mV. Below the zero the shift stays negative, but it comes
back to -1.4 mV near code 24, where the stack is close to triode. That is the
nearest approach to a second zero and must be watched at the corners. It is
closer than in attempt 1 (-2.2 mV), because the wider pMOS lifts it. With MP at
700 um it crossed zero in a side run.

The replicas' own g2 crosses zero near codes 1 and 39. With the drains on their
loads the calibration also sees the drain swing and the even-order terms that
come with it, so its zero falls 5 codes above the zero of the gate-only g2. In
side runs the intermodulation product was compressive below the peak and
expansive above it, so the peak is where the devices' expansive third-order
term cancels the compression of the drains. The history of the sizes is in
``doc/iip3_attempts.rst``.

No other corner has been run.
