# Floorplan and wire loads

The receiver is placed around the core (990 by 388 um, drawn in `layout/core.tcl`), which holds the eight mixer switches and both TIAs with their capacitors. The RF pins, the phase lines, the bias return, the switch body node and the four baseband nodes cross its west edge, where the switch array sits. The outputs, vbp, vbn and the TIA controls cross its east edge. The clock generator sits south-west of the switch array, so its four phase lines are short. The DAC and the two bias buffers sit south of the core, the detector north of the switch array on the baseband nodes, and the search logic and the mixer's bias network further south.

| Block | Place | Wires that cross to the core |
|---|---|---|
| clock generator | south-west of the switch array | p1 to p4 |
| mixer bias network (return, body node, RF-pin hold, local logic) | south of the switch array | ret, bbcm, rfp, rfn |
| DAC and bias buffers | east of the TIAs | vbp, vbn |
| detector | north of the switch array | bbip, bbin, bbqp, bbqn |
| search logic | south-east | controls only |

## Wire loads

Until a block is drawn, its upper SPICE level carries the estimated capacitance of its wires, from the lengths in the table below and the kit's Magic extraction values. A 2 um met3 line has 12.4 aF/um^2 of area and 41 aF/um of fringe on each edge to substrate, about 0.11 fF/um, and we add 0.03 fF/um for the neighbouring lines, which gives 0.14 fF/um. A 1 um met2 line has 17.5 aF/um^2 and 38 aF/um an edge, about 0.09 fF/um, or 0.11 fF/um with its neighbours. Resistance is left out: the longest line, a phase line of about 400 um of 2 um met3 (0.047 ohm a square), has about 9 ohm, which against the 0.1 pF of two coupled switch gates is a time constant of about 1 ps.

| Net | Metal | Length outside the core | Load outside |
|---|---|---|---|
| p1 to p4 | met3, 2 um | 150 um | 21 fF |
| rfp, rfn | met3, 3 um | 200 um | 24 fF |
| bbip, bbin, bbqp, bbqn | met2, 1 um | 250 um | 28 fF |
| vbp, vbn | met2, 1 um | 300 um | 33 fF |
| ret, bbcm | met2, 1 um | 200 um | 22 fF |

These loads are in `spice/bukira.spice`. The wiring inside the core comes from Magic's extraction of the drawn core, which every transistor bench simulates. Before the core was drawn, the top level also carried estimates for the wires inside it (250 um of phase line, 35 fF; 200 um of RF and baseband line, 22 to 24 fF; 400 um of bias line, 44 fF). The drawn core has far more: its baseband tracks are 664 to 931 um of 4 um met2, about 1.1 pF each, and each phase line carries about 100 fF more than estimated (see the core's note, section Layout).
