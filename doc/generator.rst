Cell generator
==============

Every cell is built from its schematic (cells/CELL/CELL.spice) and its cell file (cells/CELL/CELL.toml) by ``python -m hullguard.layout CELL``, which the Makefile runs as ``make cell CELL=NAME``. The generator places the transistors with OR-Tools CP-SAT, routes them with z3 on a Metal1 grid, draws the cell with klayout.db into build/gds/CELL.gds and writes its LEF abstract to build/lef/CELL.lef. The placement and its figures go to build/place/CELL.json.

All shared geometry comes from tech/sg13g2_template.toml, which tech/read_kit.py generates from the kit's LEF, GDS and DRC rule tables. ``make template`` regenerates it and compares it with the committed file.

Row template
------------

The cell is 3.78 um high and a whole number of 0.48 um sites wide. The rails, the tie strips, the tie contacts (one per site, 0.16 um from the site's left edge), the NWell and both pSD regions are drawn as in the kit's cells. NMOS diffusions start at y = 0.59 um and PMOS diffusions end at y = 3.18 um, the edges that most kit cells share. A diffusion is at most 0.87 um (NMOS) or 1.12 um (PMOS) wide, so the NMOS gates keep pSD.j from the PMOS implant and the PMOS gates keep pSD.i inside it. Wider devices are split into equal parallel fingers.

Every diffusion keeps at least 0.11 um from the cell's sides. This is half the diffusion space rule rounded up, and it also lets the pSD that reaches 0.07 um past the side enclose P+ diffusion by pSD.c.

Placement
---------

Each transistor gets a column and an orientation. A column holds a PMOS, an NMOS or both, and a PMOS and an NMOS in one column share one straight poly line, so they must have the same gate net and the same length. Two neighbouring columns share a diffusion when, in both rows, the facing terminals are the same net or both places are empty. Otherwise the diffusion is broken, which costs 0.51 um (two contact reaches and the diffusion space).

The diffusion contact column lies 0.34 um (one Metal1 pitch) or more from the gate centre. For L = 0.13 um this is 0.085 um more than Cnt.f needs on each side of the gate. In exchange, the router never has to check a gate contact against its neighbouring diffusion strip.

Sensitive pairs from the cell file are kept d_min apart, edge to edge, between every source or drain piece of one net and every piece of the other, in one row and across rows. A piece runs from the gate edge to the end of the diffusion on that side.

CP-SAT runs three solves, each with one worker, seed 7 and a deterministic limit of 20 s.

1. The cell width in sites is minimised. The model carries the bound that the column count gives.
2. At that width, the least pair spacing is maximised (cells with listed pairs only).
3. At that width and spacing, the summed spread of the signal nets is minimised, which puts each gate near its driver and leaves the router simpler problems.

The placement found first is used even when it is not proven optimal, and its width, the solver's bound and the gap are written to build/place/CELL.json. The build fails only when the model is infeasible or no placement is found within the limit.

Routing
-------

The routing grid has one column at every gate centre and every diffusion contact centre, and tracks at a 0.34 um pitch counted up from the NMOS row and down from the PMOS row. Neighbouring columns and neighbouring tracks are at least one Metal1 pitch apart, so wires of different nets on different nodes never break M1.b. Wires run horizontally on every track and vertically on contact columns only, because the poly line itself joins the two rows of a gate column.

Each diffusion carries a contact on every track inside it and a Metal1 strip over them. A supply strip leaves its last track towards the middle free and runs to its rail. A gate contact is placed on its poly line at a track where the contact keeps Cnt.e and its poly pad keeps Gat.d from every diffusion.

A contact at the end of a wire needs Metal1 0.05 um past it on two opposite sides (M1.c1). The router chooses, for every gate contact and strip end, between extending the metal up and down or left and right, and keeps other nets off the nodes that the extension would crowd.

Each input and output pin must include a Metal1 edge or strip that covers a Metal2 track (x = 0.48 um times k) so that the block router can reach it. Pins and the power rails are labelled on Metal1 (8/25) in the top cell, with pin shapes on 8/2.

z3 is asked first for a route in Metal1 alone, and then with Metal2. Metal2 runs vertically over the contact columns, so a drain's connection between the rows can hop over wires that cross its column. Vias are kept clear of other nets on the Metal1 nodes around them. An unsat answer rejects the placement, and CP-SAT is asked for another by a no-good cut, five placements at most. An unknown answer fails the build. The resource limit is 5e7. It was set by bisecting the limit on hg_dly2_1's first placement, which needs 6.2e6 in Metal1 alone and 9.3e5 with Metal2.

Known limits
------------

The router has no objective, so it may add loops of extra Metal1 that a shortest route would not have. It does not connect a gate to a supply net, and it does not leave a diffusion between two gates uncontacted, so series stacks take a contact per internal node. The contact-column spacing costs width against the kit's cells (0.68 um per shared gate of L = 0.13 um, against 0.51 um at the contact rules).
