Cell generator
==============

Every cell is built from its schematic (cells/CELL/CELL.spice) and its cell file (cells/CELL/CELL.toml) by ``python -m hullguard.layout CELL``, which the Makefile runs for every cell of the library and for one cell as ``make cell CELL=NAME``. The generator places the transistors with OR-Tools CP-SAT, routes them with a maze router whose proposals z3 checks against every rule of the cell, draws the cell with klayout.db into build/gds/CELL.gds and writes its LEF abstract to build/lef/CELL.lef (``--lef`` names another folder). The placement, the route figures and the claimed pair spacings go to build/place/CELL.json.

All shared geometry comes from tech/sg13g2_template.toml, which tech/read_kit.py generates from the kit's LEF, GDS and DRC rule tables. ``make template`` regenerates it and compares it with the committed file.

Row template
------------

The cell is 3.78 um high and a whole number of 0.48 um sites wide. The rails, the tie strips, the tie contacts (one per site at the site centre), the NWell and both pSD regions are drawn as in the kit's cells. NMOS diffusions start at y = 0.59 um and PMOS diffusions end at y = 3.18 um, the edges that most kit cells share. A diffusion is at most 0.85 um (NMOS) or 1.12 um (PMOS) wide. The NMOS limit is the lesser of pSD.j from the PMOS implant and NW.d (0.31 um) from the NWell, and the PMOS limit keeps pSD.i inside the implant. Wider devices are split into equal parallel fingers.

Every diffusion keeps at least 0.11 um from the cell's sides. This is half the diffusion space rule rounded up, and it also lets the pSD that reaches 0.07 um past the side enclose P+ diffusion by pSD.c.

Lattice
-------

Gates and diffusion contacts lie on one horizontal lattice of u = 255 nm, half the contacted pitch of a minimum gate (Gat.a plus twice Cnt.f plus the contact, 0.51 um). Contact columns are on even steps and gate columns on odd steps, and the first contact column is 0.26 um from the cell's left side. A gate of length L sits h steps from its contacts, where h is the least odd number with h times u at least L/2 + Cnt.f + Cnt.a/2, so h = 1 for L = 0.13 um and h = 3 for L = 0.65 um. Two gates that share a contacted diffusion are therefore 0.51 um apart at L = 0.13 um, as in the kit's cells. A cell whose last contact column is at step s is 0.52 um + s times u wide before it is rounded up to whole sites.

Placement
---------

Each transistor (each finger of a wide one) gets an integer start slot on the lattice and an orientation. A device covers 2h steps from its left contact to its right one. Each row is a chain of devices under CP-SAT's no-overlap constraint. Two devices of one row that touch share their contact, so the facing terminals must be the same net. A gap of one slot or more between them is a diffusion break, and it costs nothing beyond the slots it takes. A PMOS and an NMOS may stand at one gate x only when they have the same gate net and length, since their gates are then one straight poly line. Otherwise their gate lines keep Gat.b apart.

Sensitive pairs from the cell file are kept d_min apart, edge to edge, between every source or drain piece of one net and every piece of the other. A piece runs from the gate edge to the far edge of its contact. Pieces of one row are compared along x. Pieces of different rows are compared by the Euclidean distance, which the model states exactly as an x distance of at least the square root of d_min squared less the vertical gap squared. The project's d_min is 2.0 um.

CP-SAT is given a constructed placement as a hint. The construction groups every PMOS with an NMOS of the same gate into a column (unless the two carry the nodes of a sensitive pair), packs the columns from left to right with each device as far left as its row, its gate line and its pairs allow, and keeps the best of 400 column orders drawn with a fixed seed. Placements are ranked by width first and least pair spacing second. CP-SAT then runs three solves, each with one worker, seed 7 and a deterministic limit.

1. The cell width in sites is minimised (30 s). The model carries the bound that the row lengths give.
2. At that width, the least pair spacing is maximised (10 s). For pieces in different rows the model uses a tangent of the distance, which is exact where the x gap is least and below the distance elsewhere, so the claimed spacings are computed afterwards from the drawn pieces.
3. At that width and spacing, the summed spread of the signal nets is minimised, with a reward for aligned gate lines and a penalty for gate lines of different nets in neighbouring slots, which crowd the gate contacts (10 s).

The best placement found is used even when it is not proven optimal, and its width, the solver's bound and the gap are written to build/place/CELL.json with the claimed spacings. The build fails only when the model is infeasible or no placement is found within the limit.

A spread placement is also available, in which every device starts on an even slot. No two devices then share a diffusion, and an empty gate column lies between neighbours for the router. It is used only after two compact placements have been refused by the router. For a spread placement the third solve holds the pairs at d_min rather than at the spacing of the second solve, adds a penalty of 10 for each net in the most crowded slot boundary (the most signal nets that cross one boundary), and runs for 30 s. On hg_dice_1 the crowding of wires in a few columns, not the cell width, is what kept the maze from a legal proposal.

Routing grid
------------

The routing grid has a column at every lattice step inside the cell and a set of horizontal tracks at least one Metal1 pitch (0.34 um) apart. Track sets are formed from tracks counted up from the NMOS row and down from the PMOS row, and from evenly spaced blocks between the two rows at every 10 nm offset. The set that gives the most gate contact places (the least place count of any gate first, then the total) is kept. Neighbouring columns are only 0.255 um apart, so the router keeps different nets off neighbouring nodes where their metal would come within M1.b.

Each diffusion carries a contact on every track inside it and a Metal1 strip over them. A strip with more than one contact leaves its innermost track free for wires between the rows. A supply strip runs onto its rail, and a signal strip runs towards its rail up to M1.b from it. A gate contact can be placed on its poly line at a track where the contact keeps Cnt.e and its poly pad Gat.d from every diffusion, the pad keeps Cnt.f from every diffusion contact, and the pad keeps Gat.b from other gate lines.

Routing
-------

The routing graph has a Metal1 node at every column and track, and, where Metal2 is allowed, a Metal2 node at every column and track with a via between them. Each net is confined to the columns between its outermost terminals and four more on each side. The rules that the router enforces are the node conflicts of M1.b, M2.b and the via pads, the line-end extension of M1.c1 at every contact and strip end, V1.b between vias of any nets, the least areas M1.d and M2.d, and a pin on every input and output that includes Metal1 over a Metal2 track of the kit's technology LEF (x = 0.48 um times k).

z3 decides the route. Connectivity is not encoded with ranks. z3 answers on the node and edge choices alone, and each answer is checked for pieces of a net that do not reach all its terminals. Such a piece gets a cut that requires an edge out of it, and z3 is asked again. Pieces too small for M1.d or M2.d get the same kind of cut. The resource limit is 5e7 for every route, counted over all the rounds of one route, and unknown fails the build. The limit is the figure at which the first router gave up on the DICE probe, and it was kept when the latch routed. hg_dice_1's route spends 7.5e6 of it and hg_dly2_1's about 8e5 (report/generator.md), so the latch leaves a margin of more than six times.

Every route comes from a negotiated-congestion maze router and a check by z3. The maze routes each net alone by Dijkstra over costs that rise where nets meet, round after round, until no node is shared or too near another net's node or via (at most 60 rounds). After the first round only the nets with an overused node are ripped up, so that nets already clear of the others stay put. A node beside another net's via pays for that via, as the via pays for the node. z3 then checks the proposal under assumptions: the proposal's nodes and edges are used and all others are not, except around a piece that an area rule wants larger, where z3 may add metal, and z3 chooses the line-end extensions. The nodes freed for area rules stay free for later proposals, because their cuts stay in the solver. When z3 finds the proposal illegal, the nodes of its unsat core get ten times the history of one round of overuse, their nets are routed again, and the maze runs on. When no proposal holds within a fixed count of negotiations, the placement is refused. A proposal is never drawn without z3's sat answer, and z3 does not search for a route on its own, because on a latch such a search ran past the resource limit before it decided.

Each placement is routed in Metal1 alone first and then with Metal2. The placements tried are a fixed list of five: the compact placement and one two sites wider, each with three negotiations, then a spread placement and ones two and four sites wider, each with twenty. Each refused placement is cut from the later solves together with its mirror image. When all five are refused, the build fails, and build/place/CELL.json still records the first placement and the reason each attempt gave.

Drawing
-------

klayout.db draws the placement and route with the kit's layer numbers. Metal1 and Metal2 of each net are merged into one region, and notches narrower than M1.b or M2.b within one net are filled, snapped to 5 nm. Where a device shares its contact with a narrower neighbour, its diffusion is cut back to Gat.d from the neighbour's gate. Pins, the rails, X0 to X3 and every other label of the cell file are written on Metal1 text (8/25) in the top cell, with pin shapes on 8/2.

Known limits
------------

hg_dice_1 at its sized widths (doc/source_circuits.rst) routes only on the last of its five placements, a spread placement of 58 sites (105.24 um2, against its goal of 46.3 um2). At its first widths it routed on a spread placement of 45 sites (81.65 um2), while its compact placement of 23 sites held all ten pairs at 2.0 um or more and was proven least, but the maze left well over a hundred nodes overused on it. At the sweep's choice, with transmission gates of three fingers, no placement routed. The lattice of 0.255 um is finer than the Metal1 pitch, so wires of different nets need every other column, and the Metal2 grid shares the Metal1 tracks, whose 0.34 um pitch is under the Metal2 pitch, so different nets use every other Metal2 track. The build of hg_dice_1 took 908 s of one core in report/generator.md and 1202 s in an earlier run with more jobs on the machine, most of it in the five placements. The router has no wire-length objective, so it may leave detours. It does not connect a gate to a supply net. Horizontal Metal2 inside a cell becomes an obstruction for the block router (pending row ``build:pin_access``).
