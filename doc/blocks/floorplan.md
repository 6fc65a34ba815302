# Floorplan and wire loads

The receiver is placed around the core, which holds the eight mixer switches and both TIAs with their capacitors. The RF pins enter the core on its west side, where the switch array sits, and the four outputs leave on its east side. The clock generator sits south-west of the switch array, so its four phase lines are short. The DAC and the two bias buffers sit south of the core, the detector north of the switch array on the baseband nodes, and the search logic and the mixer's bias network further south.

| Block | Place | Wires that cross to the core |
|---|---|---|
| clock generator | south-west of the switch array | p1 to p4 |
| mixer bias network (return, body node, RF-pin hold, local logic) | south of the switch array | ret, bbcm, rfp, rfn |
| DAC and bias buffers | south of the TIAs | vbp, vbn |
| detector | north of the switch array | bbip, bbin, bbqp, bbqn |
| search logic | south-east | controls only |

## Wire loads

Until a block is drawn, its upper SPICE level carries the estimated capacitance of its wires, from the lengths in the table below and the kit's Magic extraction values. A 2 um met3 line has 12.4 aF/um^2 of area and 41 aF/um of fringe on each edge to substrate, about 0.11 fF/um, and we add 0.03 fF/um for the neighbouring lines, which gives 0.14 fF/um. A 1 um met2 line has 17.5 aF/um^2 and 38 aF/um an edge, about 0.09 fF/um, or 0.11 fF/um with its neighbours. Resistance is left out: the longest line, a phase line of about 400 um of 2 um met3 (0.047 ohm a square), has about 9 ohm, which against the 0.1 pF of two coupled switch gates is a time constant of about 1 ps.

| Net | Metal | Length outside the core | Load outside | Length inside the core | Load inside |
|---|---|---|---|---|---|
| p1 to p4 | met3, 2 um | 150 um | 21 fF | 250 um | 35 fF |
| rfp, rfn | met3, 3 um | 200 um | 24 fF | 200 um | 24 fF |
| bbip, bbin, bbqp, bbqn | met2, 1 um | 250 um | 28 fF | 200 um | 22 fF |
| vbp, vbn | met2, 1 um | 300 um | 33 fF | 400 um | 44 fF |

The loads outside the core stay in `spice/bukira.spice`. The loads inside it stand in for the core's own wiring while the core is a schematic, and are removed once the benches simulate its extracted netlist, which holds Magic's capacitance instead.
