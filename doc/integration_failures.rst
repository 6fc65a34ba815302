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

Sign-off run longer than CI allows
  A CI try of the first version was stopped at CI's two-hour limit before
  the sign-off finished. That is all that was seen of it: its output and the
  number of cores it ran on were not available. On the eight cores of the
  development machine the same whole ``signoff run`` took 33 to 39 minutes and
  about 230 CPU-minutes, which on two cores would need at least 115 minutes of
  wall time before the build and the tests. CI runs on the submitting
  machine, which may have only two cores, so the whole ``.ci/run`` is now
  planned to at most 200 CPU-minutes and prints its CPU total at the end.
  Nearly all of the time on the development machine was in 24 calibration runs (eight mismatch samples at three corners) of
  84 us each with 2 ns steps, most of it in an open sweep of 25 codes, and in
  six receiver runs whose 16 us of calibration used 0.5 ns steps because the
  transient's step was also its largest step. Fixed in the benches, without
  touching a limit: the open sweep now walks from the found code towards the
  sign change of the shift, one frame a code, and stops once the change is
  bracketed (two to three frames at tt), the receiver calibrates with 2 ns
  steps and tightens only once the LO runs, and both use the KLU solver. The
  CPU times are in the README's bench table.

Benches run by hand without the sign-off tool's start-up settings
  The sign-off tool starts every sky130 run with ``set ngbehavior=hsa``, which
  SKY130's models need, but the block benches run by hand (``make
  tia-sweep``, ``benches/tia_op.sp`` and the others outside CI) ran plain
  ngspice. The two disagree: at code 43 in restore mode the calibration deck
  read +10.3 dBm of IIP3 in plain ngspice and +4.5 dBm with hsa, and the
  fundamental differed by 3%. The TIA attempts and the TIA sweep
  in ``doc/`` were sized and recorded in plain ngspice, which is one reason
  why the whole receiver lands below their IIP3 figures. ``benches/.spiceinit``
  now gives runs from that folder the same settings; the recorded block
  figures have not been rerun, except where a figure below says so.

IIP3 read while the bias still settled, through a window that leaked
  Seen while checking the calibration bench's numerics at tt, in runs of the
  bench's deck by hand. In restore mode at code 43 (with hsa, the mixer not
  yet held off), the IIP3 read
  in a plain 1 us window 1.6 us after done was -0.1 dBm, 2.6 us after done
  +3.4 dBm and from 4.6 us after done on +4.4 to +4.5 dBm: after the shorts
  open, the gate bias settles through Rc and Cc, and near the g2 zero the
  intermodulation follows it. At code 32, far from the zero, the windows
  differed by 0.3 dB at most. A run after calibration at code 43 (hsa, the mixer not yet
  held off) also showed that the plain window itself leaks: moved by 0.1 us it
  read +1.0 or +5.0 dBm where it had read +4.5 dBm, because the products lie
  about 60 dB below the tones and small disturbances reach them through the
  window's edges. A 2 us Hann window (tones and products on its bins, 0.5 MHz
  apart) read +4.4 to +4.55 dBm wherever it was placed from 2 us after done
  on, and +4.25 dBm 1 us after done.
  Both windows of the calibration bench are now 2 us Hann windows; the one
  after calibration starts 2.5 us after done, the one before it, at code 32,
  1 us after done. In restore mode at code 43 with hsa, that window read
  +4.46 to +4.52 dBm with 2 or 0.5 ns steps, trtol 1 or 7 and reltol 1e-4.
  The earlier figures, taken 1.7 to 1.9 us after done with the plain window,
  were not reliable near the zero. The TIA sweep (``benches/tia_sweep.sp``,
  no clocks in its bench) still reads its IIP3 through a plain window and has
  not been rerun.

Mixer switches half on during the two-tone test
  Once ``mix_on`` rises after done, the switch gates rest at the return level,
  about 1.5 V, while the calibration bench keeps the LO quiet, so all eight
  switches conduct weakly and tie the RF pins and the four baseband nodes
  together. The two-tone test is meant to drive the TIAs through the mixer's
  LTI equivalent alone, so the bench now holds ``mix_on`` low (1 ohm to ground
  on that net), which keeps the real switches off as in calibration. At the
  nominal sample at tt the change moved the IIP3 after calibration only from
  +4.49 to +4.42 dBm; it matters where the switches conduct more. In the
  receiver the LO runs from done on, and the gates sit at the return level
  only between clock pulses.

Direct shift read at the detector's sampling edge
  The open sweep read the common mode of the baseband nodes at the middle of
  each clock, which is where the falling edge moves the detector's sampling
  switches and kicks the nodes. With the frame start computed 20 ns late the
  reading landed inside the kick and the shift at one code moved from -3 uV to
  -443 uV. The sweep now averages the common mode from 20 to 45 ns into each
  clock, after the steering edge has settled and before the sampling edge, and
  the frame start is computed from the clock edge that follows enable.

Output common mode still ringing when the wake-up figure is read
  The wake-up figure needs the final value of the summed output common mode.
  Read from the last 200 ns of a 1.2 us receive window it gave 16.95 us at
  tt, but that window is not settled. With the receive window stretched to
  2 us at LO 1 GHz (``signoff sim signoff/bukira.toml receiver --corner tt
  --at flo=1e9``, extracted core with the first-cut TIA, 40 CPU-minutes) the
  common mode still moved by 5.3 mV between the last two 200 ns windows, and
  the 10 mV crossing moved to 17.77 us. A receiver run in restore mode at LO
  0.5 GHz with 3 us of reception and the nodes saved (a scratch copy of the
  bench, not in the project) shows why: when ``mix_on`` rises, ``ret`` climbs
  from 0 to 1.5 V within about 0.3 us, the switches join the baseband nodes
  to the RF pins and their 1 nF blocks, and the common mode rings with a
  period of about 2 us (0.62 V, 1.07 V, 0.94 V, 0.96 V at 0.5 us steps). In
  that run the blocks had charged for only 2.2 us through the RF-pin hold
  (2.2 kohm, tau 2.3 us), so the ring is larger than after a full calibration.
  Any receive window that CI can afford ends inside the ring, so an
  extrapolated final value was tried and dropped (it read 0.994 V against a
  measured 0.959 V in a 3.6 us run at LO 0.5 GHz on the schematic core
  with the first-cut TIA, which settled within 10 mV at 17.55 us after
  enable, the best figure so far and within the specification's 20 us). The bench now fails the figure (prints
  1000 us) whenever the common mode drifts by more than 2 mV between its last
  two windows, and the receive window is back to 1.2 us at both LOs.

  The ring came from the RF-pin hold. Its divider held the pins at 0.978 V
  while the baseband sat at 1.058 V, so when the switches joined them the
  2 nF of blocks charged from the baseband nodes, whose common mode has a
  high impedance at low frequency (the gate network's 100 kohm and 20 pF).
  The hold is now a quarter-size replica of one TIA branch on vbn and vbp,
  which puts the pins at the baseband DC before the mixer starts. Its first
  form still left the pins short of it: the pMOS switches to the pins, with
  their body on vdd and about 1 V of Vsg, charged the blocks over tens of
  microseconds (1.0655 V at 15.8 us against a baseband of 1.058 V in a scratch
  run with the LO quiet). They are now lvt with their body on the replica's
  output, and the replica's nMOS drain goes to the supply switch directly.
  A 1.2 us receive run at LO 1 GHz (``signoff sim signoff/bukira.toml
  receiver --corner tt --at flo=1e9 -j 1 --out build/sim_rx_tt``, extracted
  core) then read the output common mode at 0.9677, 0.9690, 0.9689, 0.9682,
  0.9674 and 0.9669 V in the six 200 ns windows after done, a drift of
  0.5 mV between the last two, and a wake-up time of 15.98 us, set by done.
  A 0.6 us run would read 0.9682 V as final and give the same figure, so at
  tt the figure no longer depends on the run's length. The window stays at
  1.2 us, because 0.6 us runs at ss_cold and ff_hot (same command with
  ``--corner`` and ``--out``) were not settled: at ss_cold the gain was
  still rising (0.7, 10.9 and 13.0 dB in the three windows after done) with
  the common mode flat within 0.1 mV, and at ff_hot the common mode moved
  3.2 mV between the last two windows.

  At ss_cold the 1.2 us run still fails the figure, by a drift of 2.1 to
  2.6 mV between its last two windows (a working-tree sign-off run and the
  clean-clone CI run of commit 2597ab2). A 2.4 us run at ss_cold and LO 1 GHz (a
  scratch copy of the sign-off's deck with the receive window doubled and
  more nodes saved, not kept in the project, about 25 CPU-minutes) shows a
  slow wander rather than a ring: 0.8735 V just after done, 0.8636 V at
  1.2 us and 0.8666 V at the end, so every window after done lies within
  6.9 mV of the final value and the wake-up time is 15.98 us, set by done.
  The pins sat 6 mV above the baseband nodes at the end of the hold
  (0.9765 V against 0.9703 V). When ``mix_on`` rises, ``ret`` takes about
  0.6 us to climb to 1.33 V at ss_cold, and the output common mode moves
  from 0.836 V in calibration to about 0.867 V receiving. Which path sets
  the slow part of that move was not measured. The wake-up row stays on
  ``signoff/pending`` at ss_cold.

Calibration bench without an operating point on the drawn core
  Once the benches took the extracted core, every calibration run stopped at
  its operating point ("singular matrix: check node
  xdut.xcore.xmixer.g1p"). The bench's check of the switch gates named the
  gate nodes by their schematic path, which the flat extracted netlist does
  not have, so ngspice made new floating nodes. The CI run of the first drawn
  core therefore had no calibration figures at all. The check now reads
  ``ret``: with the phases held low during calibration each gate sits at ret
  through its bias resistor, and ``ret`` is a port of the core in both
  netlists.

CPU total printed as zero
  The first CI run that printed its CPU total printed 0.0 CPU-minutes after
  55 minutes of simulation. ``times`` ran inside a pipe, whose subshell has no
  children of its own. ``.ci/run`` now writes ``times`` to a file from the
  shell itself and reads that.

Calibration bench slowed by a free-running divider
  With the rebuilt clock generator, each calibration run of the sign-off took
  over 20 CPU-minutes and was stopped at the bench's 30-minute limit, against
  about 10 before. The bench keeps 2fLO quiet and holds ``mix_on`` low, but
  the logic raises ``lo_en`` at done. With no input the CML divider then runs
  free at its own frequency (about 150 mV on the latch outputs, a block run of
  the clock generator alone with the input on 50 ohm), and the self-biased
  converters amplify that to nearly full swing behind phases that the gates
  keep low. Nothing in the bench's figures needs the clock generator, so the
  bench now holds ``lo_en`` low through 1 ohm, as it does ``mix_on``, and a
  run at tt took 10.1 CPU-minutes again. In the receiver the LO is present
  whenever ``lo_en`` is high, so this costs nothing there.

Power-down current over 5 uA at the ss crossings
  ``make crossings`` gave 6.11 uA at ss, 1.98 V, -40 C and 5.92 uA at ss,
  1.8 V, 27 C, against 1.39 uA at ff_hot. An operating point of the powerdown
  deck at ss, 1.8 V, 27 C with a zero-volt source in each block's supply (a
  scratch copy, not in the project) put 2.78 uA in each of the two step delay
  chains. Each ``dlygate4sd3_1`` cell has an hvt pMOS of 0.42/0.5 um with its
  gate at the supply, and the kit's ss model of that one size conducts 0.47 uA
  at a Vgs of 0 (a lone device at tt, ss and ff, 1.8 V, 27 C), while the same
  device at 0.42/0.15, 0.42/1 and 0.82/0.5 um stays under 1 fA. The chains
  now use ``clkdlybuf4s50_1`` buffers, whose hvt pMOS is 0.82/0.5 um and whose
  chain of six is 1.9 to 2.3 ns at tt against 2.3 ns before. The two ss
  crossings then read 0.35 and 0.38 uA (``signoff sim benches/crossings.toml
  powerdown --corner C -j 1``), and the calibration at tt on the nominal die
  gave the same IIP3 to 0.1 mdB.

Benches left on the old port list of ``mixer_bias``
  When the RF-pin hold gained its vbn and vbp ports, ``spice/bukira.spice``
  followed, but the ``rsw`` and ``conversion`` benches kept the old twelve-node
  instance, so neither could run. They now pass vbn and vbp (ideal 1.60 and
  0.50 V in ``rsw``, the bench's own bias nodes in ``conversion``). The
  ``conversion`` run at LO 0.5 GHz then stopped at 130 ns with "timestep too
  small", also at the old hold and with the hold's switches removed, and ran
  through (18.48 dB at tt) once its reltol went back from 2e-3 to the default.


No reception at ff, 1.62 V, 85 C
  The whole receiver calibrated normally there (code 32) but gave 0.94 dB of
  gain and -3.0 dB of S11 at LO 1 GHz. Two causes were found. The clock
  generator's hvt output pull-up was too slow for the drawn core's phase
  load, so the phases peaked at 0.77 of the supply; its bench had carried two
  schematic switches and 21 fF instead of the core, and so missed it. The
  bench now drives the extracted core, and the pull-up is a regular device
  at L = 0.18 um, which gives full-swing phases there. The receiver then
  still gave 1.42 dB, because the TIA at vbn 1.60 V, 20 mV below the supply,
  has both devices in triode at fast devices and 85 C. That cause is not
  mended; the receiver also fails at tt, 1.62 V, at 85 and -40 C
  (``doc/crossings.rst``, section "Whole receiver").
