Failures met while drawing the core
===================================

Each entry is a failure seen while bringing ``layout/core.tcl`` to a clean
``signoff extract signoff/core.toml core`` (LVS) and
``signoff run signoff/core.toml --only drc``, with its cause and the fix.

Bias lines and baseband node shorted together
  The first LVS run found ``vbn``, ``vbp`` and ``bbip`` on one net, and
  ``outqn`` on ``bbin``. Row A (the pMOS pieces above the channel) and row B
  (everything below it) both drop first-metal stubs into the same channel,
  and where a row A stub and a row B stub had the same x they overlapped
  between their two tracks. Row B items are now moved right until each of
  their stubs keeps 0.8 um from every row A stub, which are drawn first.

Cap tabs across other straps
  The strap order in the gap beside each capacitor column was reversed, so a
  far stack's tab crossed the strap of a nearer one. A terminal whose tab
  lies along another terminal's strap now takes the slot nearer the column,
  and the script stops with an error if no such order exists.

Split devices not merged in LVS
  After the shorts were gone, netgen saw 8 lvt nMOS and 12 lvt pMOS against
  4 and 8, because the bodies of the matched pieces floated. The first-metal
  jog from the guard-ring contact to the body stub ended 0.03 um short of the
  contact. The jog now spans the contact and the stub. LVS matched after this
  fix.

Extraction for the benches lost its connections
  The merged extraction (``layout/extract.tcl``) gave subcell node names for
  the pMOS pieces. The pieces had duplicate instance names (the script took
  the counter dictionary for the counter), and the hierarchical extraction
  did not connect them. Instance names are now unique and the core is
  flattened before extraction.

MIM spacing to third metal
  Magic's full rules flagged 235 marks of capm.11 (MIM to unrelated third
  metal under 1.34 um) and KLayout six of capm.2b_a (bottom plate to third
  metal under 1.2 um). The nearest strap sat 0.7 um from the MIM layer of its
  column. The first slot is now 1.75 um left of the column's third metal, so
  the nearest strap keeps 1.5 um.

N-well ring without a tie
  Magic's nwell.4 flagged the end of the nMOS deep n-well ring beyond the
  last wall, 170 um from the only tie at the other corner. The ring now has a
  tie at both top corners and over every wall.

Extraction's capacitor order changed between builds
  Four clean-clone sign-off runs of the same simulated sources gave the
  receiver at ss_cold, LO 1 GHz, gains from 12.84 to 13.41 dB, and its output
  common mode drifted 1.88, 2.02, 2.31 and under 2 mV over the last window,
  against the bench's 2 mV, so the wake-up figure was reached in some runs
  and not in others. Two runs of one build gave the same figures to every
  printed digit. Magic writes the 1592 coupling capacitors of the merged
  extraction in an order that differs from build to build (the same set of
  lines), and ngspice's rounding follows the order of the deck.
  ``layout/extract.tcl`` now sorts the capacitors by their nodes and
  renumbers them, and two builds give the same file byte for byte. With it
  the clean-clone sign-off run named in the README gives 13.36 dB and a drift
  of 2.17 mV there, the same as a ``signoff sim`` run of a separate build. A
  spread of 0.6 dB from rounding alone shows how marginal reception is at
  ss_cold with 2fLO of 2 GHz, where the phases reach only 0.79 of the supply.
