TIA sweep at tt
===============

The sweep below was run with plain ngspice, before ``benches/.spiceinit`` gave
the block benches the sign-off tool's ``ngbehavior=hsa``; it has not been
rerun with it, and its IIP3 figures come from a plain 1 us window (see
``doc/integration_failures.rst``).

These figures come from the schematic of the TIA at tt (1.8 V, 27 C), in one run
of ``benches/tia_sweep.sp`` (plain ngspice 45, about 25 s) with vbn = 1.57 V,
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
     - -61154
     - -9.04
     - -10.2
   * - 10
     - 0.20
     - -48897
     - -8.98
     - -9.3
   * - 20
     - 0.30
     - -18838
     - -7.42
     - -5.8
   * - 24
     - 0.34
     - -7765
     - -4.60
     - -4.1
   * - 28
     - 0.38
     - -1159
     - 2.73
     - -7.8
   * - 30
     - 0.40
     - -671
     - 5.57
     - -9.5
   * - 32
     - 0.42
     - -1137
     - 5.47
     - -8.7
   * - 36
     - 0.46
     - -1016
     - 2.74
     - -1.9
   * - 37
     - 0.47
     - -756
     - 2.00
     - +0.4
   * - 38
     - 0.48
     - -513
     - 1.28
     - +2.8
   * - 39
     - 0.49
     - -282
     - 0.58
     - +5.7
   * - 40
     - 0.50
     - -54
     - -0.09
     - +10.2
   * - 41
     - 0.51
     - +185
     - -0.71
     - +8.6
   * - 42
     - 0.52
     - +445
     - -1.31
     - +5.6
   * - 43
     - 0.53
     - +735
     - -1.86
     - +3.7
   * - 44
     - 0.54
     - +1063
     - -2.37
     - +2.4
   * - 46
     - 0.56
     - +1854
     - -3.24
     - +0.4
   * - 48
     - 0.58
     - +2845
     - -3.91
     - -1.2
   * - 50
     - 0.60
     - +4045
     - -4.38
     - -2.6
   * - 54
     - 0.64
     - +7012
     - -4.76
     - -5.0
   * - 62
     - 0.72
     - +14784
     - -3.84
     - -8.5

The common-mode shift changes sign once in the DAC range, at code 40.2, so the
calibration has exactly one zero to find and settles on code 40. The window
where IIP3 >= +2 dBm spans codes 38 to 44, and its peak of +10.2 dBm is at code
40 itself. One and two codes below, where a search with the detector's offset
would stop, IIP3 is +5.7 and +2.8 dBm. The specification's +2 dBm after
calibration is met at tt, and the +6 dBm stretch only from code 40 to 41.

Near the zero the shift moves by about 260 uV a code at each node, and the step
at each node is 49 mV. Below the zero the shift stays negative, but it comes
back to -0.67 mV at code 30. That is the nearest approach to a second zero, and
it is closer than in attempt 2 (-1.4 mV near code 24), because vbn is lower. It
must be watched at the corners.

The replicas' own g2 crosses zero near codes 26 and 40. With the drains on their
loads the calibration also sees the drain swing and the even-order terms that
come with it, and its zero now falls within a code of the zero of the gate-only
g2. The window is narrower than in attempt 2 (codes 40 to 50), because the
higher gain makes the drains swing further. The history of the sizes is in
``doc/iip3_attempts.rst``.

No other corner has been run.
