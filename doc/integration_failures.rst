Failures met while putting the receiver together
================================================

Each entry is a failure seen in a whole-receiver or sign-off run at tt on the
schematics, with its cause and the fix. Failures inside one block are kept in
that block's note under ``doc/blocks/``.

Power-down current of 866 uA
  Seen in the ``powerdown`` bench (synthesised logic on kit cells). Yosys had
  merged ``done``, ``lo_en`` and ``mix_on``, which are the same function, into
  one net, and the netlist writer kept only the last port name for it, so
  ``lo_en`` was left floating and the clock generator ran. Fixed with
  ``insbuf`` in the synthesis script, so every output port has its own driver,
  and the writer now refuses ports that share a net. After the fix the bench
  read 0.34 uA at tt.

Conversion gain of 12 to 14 dB at LO 1 GHz
  Seen in the ``receiver`` bench. The port impedance was about 175 + j45 ohm,
  where the ideal-switch equivalent predicts about 120 ohm. The switch-gate
  return network (75 and 183 kohm, fed from the mean of the baseband nodes
  through 100 kohm) had to charge the eight gate coupling capacitors from vss
  when the mixer started, and took well over a microsecond, so the switches
  were still underdriven in the measurement window. Fixed with a network about
  four times stiffer and a 0.4 V shift (0.3 V after gate charge pumping),
  which brings the return within 0.1 V in about 0.3 us. The TIA's own gain of
  about 17 dB was the other half of the shortfall; see the IIP3 attempts.

Phases of 21% with slow tops
  Seen in the clock generator bench and in the receiver. The converter's
  output inverter threshold was set for a wide gap at half the supply, but the
  switches turn on at about 37% of the driver swing. The trim device was
  narrowed from 1.1 to 0.9 um, giving 22 to 23% phases with no overlap at 30%
  of the supply.

Integrator phase margin of 59.7 degrees
  The detector's block bench gave 63 degrees, the ``stability`` bench through
  the sign-off tool 59.7 degrees, below the 60 degree row. The summing-node
  capacitor was raised from 1 to 1.5 pF (66.3 degrees).

Calibrated code below the TIA's IIP3 window
  Seen in the ``calibration`` bench: the search ended at code 40 with an IIP3
  of +1.7 dBm. The detector reads about 0.3 to 0.7 mV a node of common-mode
  shift as zero, so it stops one code below the direct zero, and the zero sat
  at the lower edge of the window. The TIA was reworked to centre the zero;
  the attempts are in ``doc/iip3_attempts.rst``.

Co-simulation silently idle
  A run in a folder with capital letters gave a receiver that never woke.
  ngspice lower-cases the path in ``sim_args``, Icarus could not open the
  compiled logic, and d_cosim only warned and ran on with no outputs. The
  benches take the path from the sign-off tool's ``$ROOT`` and the receiver
  bench prints the code in use, so a logic that never ran shows as code 0 and
  a gain far below the row, never as a pass.
