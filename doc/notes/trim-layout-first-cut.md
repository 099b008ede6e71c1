# Trim mirror layout, first cut

The first run of the layout script stopped before drawing, with "unit row 13 has no gate run under the gate trunk". Every unit row took ITRIM from one via stack under the gate trunk, which sits between the fifth and sixth columns, and the stack had to land on the row's gate bar. In the array row that holds the dummy, the dummy's gate is tied to VDD, so its bar splits the row's gate bar in two and leaves the trunk over the dummy's end of the bar. Each run of ITRIM gates in a row now gets a via at its first unit, a second-metal line at the height of the bars joins the runs, and the trunk's stack starts on that line. The dummy's bar stays on first metal underneath.

The second run drew the cell with 284 Magic DRC errors, all at the ends of the well tap lines that run along the top of each unit row. The first metal of a tap line stopped 0.1 um short of the VDD stripes of the first and last units, which reach up to it (met1.2), and neither first metal nor local interconnect ran far enough past the last contact (met1.5, 0.06 um, and li.5, 0.08 um). The tap line's first metal now spans the row from the outer edge of the first stripe to the outer edge of the last, and the local interconnect and first metal run 0.08 um and 0.2 um past the contacts. The cell then had no error in Magic's full rules or the kit's KLayout deck, and it matched the schematic in LVS.
