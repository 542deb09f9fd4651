Cell generator
==============

Every cell is built from its schematic (cells/CELL/CELL.spice) and its cell file (cells/CELL/CELL.toml) by ``python -m hullguard.layout CELL``, which the Makefile runs for every cell of the library and for one cell as ``make cell CELL=NAME``. The generator places the transistors with OR-Tools CP-SAT, routes them with a negotiated-congestion maze router whose proposals z3 checks against every rule of the cell, draws the cell with klayout.db into build/gds/CELL.gds and writes its LEF abstract to build/lef/CELL.lef (``--lef`` names another folder). The placement, the route figures and the claimed pair spacings go to build/place/CELL.json.

All shared geometry comes from tech/sg13g2_template.toml, which tech/read_kit.py generates from the kit's LEF, GDS and DRC rule tables. ``make template`` regenerates it and compares it with the committed file. The one figure that comes from the flow rather than the kit is the Metal2 track pitch of the platform's make_tracks.tcl, 0.42 um in both directions.

Row template
------------

The cell is 3.78 um high and a whole number of 0.48 um sites wide. The rails, the tie strips, the tie contacts (one per site at the site centre), the NWell and both pSD regions are drawn as in the kit's cells. NMOS diffusions start at y = 0.59 um and PMOS diffusions end at y = 3.18 um, the edges that most kit cells share. A diffusion is at most 0.85 um (NMOS) or 1.12 um (PMOS) wide. The NMOS limit is the lesser of pSD.j from the PMOS implant and NW.d (0.31 um) from the NWell, and the PMOS limit keeps pSD.i inside the implant. Wider devices are split into equal parallel fingers.

Every diffusion keeps at least 0.11 um from the cell's sides. This is half the diffusion space rule rounded up, and it also lets the pSD that reaches 0.07 um past the side enclose P+ diffusion by pSD.c.

Lattice and routing rows
------------------------

Gates and diffusion contacts lie on one horizontal lattice of u = 255 nm, half the contacted pitch of a minimum gate (Gat.a plus twice Cnt.f plus the contact, 0.51 um). Contact columns are on even steps and gate columns on odd steps, and the first contact column is 0.26 um from the cell's left side. A gate of length L sits h steps from its contacts, where h is the least odd number with h times u at least L/2 + Cnt.f + Cnt.a/2, so h = 1 for L = 0.13 um and h = 3 for L = 0.65 um. A cell whose last contact column is at step s is 0.52 um + s times u wide before it is rounded up to whole sites.

The routing rows are the platform's horizontal Metal2 tracks, y = 0.42 um times k for k = 1 to 8. The row height is nine such pitches, so the rows meet the tracks of the block in either flip of the row. Metal2 runs along every row, and Metal1 along the six rows from 0.84 um to 2.94 um, which keep M1.b from both rails. Every pad has its endcaps along x: the Metal1 pad of a via is 0.29 by 0.21 um, its Metal2 pad 0.29 by 0.20 um and the Metal1 pad of a contact 0.26 by 0.16 um. Rows one pitch apart then keep M1.b and M2.b whatever their pads, and the only nodes that may not belong to different nets are those of one row in neighbouring columns, 0.255 um apart. Vertical Metal2 runs at contact columns only. Vias sit on the Metal1 rows, and V1.b forbids two vias in neighbouring columns of one row.

Diffusion contacts
------------------

Each diffusion carries one contact, on the routing row nearest its rail (0.84 um for an NMOS, 2.94 um for a PMOS) where the diffusion holds it, and otherwise at the height nearest that row. A Metal1 strip covers the contact and the routing node that it touches, and that node is the strip's terminal. A supply strip runs onto its rail, and a signal strip runs towards its rail up to M1.b from it. One contact a side leaves the inner rows free over the widest devices, so wires cross a transmission gate or a driver on the rows at 1.26 um and 2.52 um.

Supply terminals in the other row
---------------------------------

A supply terminal in the other row, such as the drain of a PMOS on VSS, cannot run onto the rail above it. Its strip stops short of that rail like a signal strip and is routed, as a net of its own (VSS#1 and so on), to the nearest strip on its own rail, which runs onto the rail as usual. Terminals whose nearest strip is the same share one tie. The placement stands every such terminal over a terminal on its rail in the same contact column, so the tie is a vertical wire that crosses no cut, and a cell whose rail has no terminal to stand over fails to place. hg_lihl_1 has eight such terminals, the drains of MP3 and MN3 in its four elements.

Gate lines, straps and gate contacts
------------------------------------

A gate column holds a PMOS and an NMOS of one gate net on one straight poly line, or one device, or a split column of two narrow devices of different gate nets. In a split column each line ends in the band between the rows at its own contact, the NMOS contact on a row below the middle row (1.68 um) and the PMOS contact on a row above it, so their pads keep Gat.b whatever rows the router takes. A device is narrow when its contact fits on the row next to the middle one on its own side: an NMOS up to 0.45 um and a PMOS up to 0.86 um.

Neighbouring gate lines of one net, one contact column apart, are joined by a poly strap on the middle row, as tall as a contact pad so that a pad on it leaves no notch. The strap keeps Gat.d from every diffusion and Cnt.f from every diffusion contact, and lines of different nets are never strapped. A group of strapped lines needs one contact, on the middle row on any of its lines or on the contact column between two of them. An unstrapped line takes its contact on any routing row where the contact keeps Cnt.e and its poly pad Gat.d from every diffusion, the pad keeps Cnt.f from every diffusion contact and Gat.b from the lines of other nets, and the line runs on to it clear of the other diffusions.

Placement
---------

Each transistor (each finger of a wide one) gets an integer start slot on the lattice and an orientation. Each row is a chain of devices under CP-SAT's no-overlap constraint. Two devices of one row that touch share their contact, so the facing terminals must be the same net. A gap of one slot or more is a diffusion break. A PMOS and an NMOS stand at one gate x when they have the same gate net, or when both are narrow and every device that shares a contact with either of them is narrow too, since its diffusion reaches the split contacts.

Sensitive pairs from the cell file are kept d_min = 2.0 um apart, edge to edge, between every source or drain piece of one net and every piece of the other. Pieces of different rows are compared by the Euclidean distance, stated in the model as an x distance of at least the square root of d_min squared less the vertical gap squared.

The bound over both rows counts the gate columns that the devices need. It is the summed slots of all devices less the most slots that sharing can save, and sharing is a weighted matching of PMOS to NMOS devices that may stand in one column, with no sensitive pair between their diffusions, which a small CP-SAT model solves exactly. At the widths of hg_dice_1 (18 PMOS and 16 NMOS fingers) same-net sharing alone allows 9 shared columns, hence 25 gate columns and 28 sites, and split columns bring the bound to 25 sites. The model carries the bound, and the record gives it as ``column_bound_sites``.

Each signal net has integer span variables, the leftmost and rightmost lattice columns of its terminals (the gate lines and the contacts on each side of its devices, as their flips put them). The spans are intervals of a cumulative constraint, so at every cut between lattice columns the nets that cross it stay within a capacity. The slots of a cut, counted with the router's own spacing, are the eight Metal2 rows: the contact strips take the Metal1 rows nearest the rails, and a gate contact may stand on any Metal1 row between them, so no Metal1 row is sure to be free. A placement whose fullest cut carries more nets than the slots is refused before any routing, and the placer is asked for fewer (Routing schedule below), so in the build the check guards records that come from elsewhere. The count is necessary for a route and not sufficient, because every terminal also needs a via and a way to its row, and a pin may lie outside its net's span. The record gives the fullest cut, its count, the capacity asked and the slots.

CP-SAT is given a constructed placement as a hint. The construction groups every PMOS with an NMOS of the same gate into a column (unless the two carry the nodes of a sensitive pair), keeps the fingers of one transistor side by side, packs the columns from left to right with each device as far left as its row, its gate line and its pairs allow, and keeps the best of 400 orders drawn with a fixed seed: within the capacity first, then narrower, then with the wider least pair spacing. CP-SAT then runs three solves, each with one worker, seed 7 and a deterministic limit.

1. The cell width in sites is minimised (4 s).
2. At that width, the least pair spacing is maximised (1 s). For pieces in different rows the model uses a tangent of the distance, which is exact where the x gap is least and below the distance elsewhere, so the claimed spacings are computed afterwards from the drawn pieces.
3. At that width and spacing, the summed spans of the signal nets are minimised, with a reward for aligned gate lines and a penalty for gate lines of different nets in neighbouring slots (1 s).

The best placement found is used even when it is not proven optimal, and its width, the solver's bound and the gap are written to build/place/CELL.json with the claimed spacings. The build fails only when the model is infeasible or no placement is found within the limit.

Routing graph
-------------

The routing graph has a Metal1 node at every column and Metal1 row and a Metal2 node at every column and row, with edges along the rows, vertical Metal1 edges at every column, vertical Metal2 edges at contact columns and a via between the two layers at every Metal1 node. Each net is confined to the columns between its outermost terminals and six more on each side. A node that another net's strip comes within M1.b of is barred to every other net. The conflicts between nodes, vias, pads and pins are computed from the feature boxes and listed once.

Pins
----

A pin is a bar of three Metal1 nodes of one row, drawn 0.21 um tall, so the Metal1 pad of the platform's Via1 fits inside it. The platform's vertical Metal2 tracks lie 0.42 um apart from the block's origin and the cell stands on any 0.48 um site, so a track may cross the cell at any multiple of 0.06 um. A bar is offered only where, for each of the seven offsets, a track crosses it where the pad fits wholly inside it. The detailed router's pin access accepts a via on a Metal1 pin of a standard cell only with a Metal2 stub along the track, three wire widths long and with the wire extension, 0.7 um in all, that keeps M2.b from the cell's own Metal2 (tests/test_pin_access.py holds a bar that passes with two clear rows above it and one that fails with a single clear row on either side). Each bar is therefore offered twice, with its stub up or down, and the Metal2 of the cell within M2.b of the via's pad anywhere along the bar, or of the stub, is kept clear whatever its net: five columns on the bar's row and on the two rows in the stub's direction. The router chooses each pin's bar and stub. tools/pin_access.py places every cell of the library beside kit cells in fourteen rows, at the seven offsets and in both orientations of a row, and runs OpenROAD's ``pin_access`` with the platform's technology LEF and tracks. It fails when any signal pin of any instance has no access point (DRT-0073), when an instance has no access pattern (DRT-0085), or when the run cannot be read, and a unit test runs it on the committed LEF of every cell.

Routing
-------

Every route comes from a negotiated-congestion maze router and a check by z3. In each round every net is ripped up and routed again alone by Dijkstra, from its first strip to the nearest terminal, and on, then to the cheapest pin bar whose Metal2 clearance it does not use. A step costs 1 along a Metal1 column and 2 along a Metal1 row, 1 along a Metal2 row and 2 up a Metal2 column, and 1.5 through a via, and each cost is multiplied by one plus the present factor times the number of other nets at the node and beside it, with the node's history added to the base. The present factor starts at 0.5 and grows by a tenth each round, and every node left overused gains one unit of history. A piece of Metal1 or Metal2 under its least area, M1.d or M2.d, is lengthened along its row by its cheapest free neighbour, so the negotiation sees the metal that the area rules add. The node that first reaches a gate group is its contact, and a group gets one contact. The rounds stop when no node is shared or beside another net's node or via, no two vias break V1.b and no pin's clearance holds metal, or when the fewest overused nodes seen has not fallen for 100 rounds, which refuses the placement.

z3 then checks the proposal under assumptions: the proposal's nodes, edges, contacts and pin bars are used and all others are not, except around a piece that an area rule wants larger, where z3 may add metal. z3 answers on the node and edge choices alone, and each answer is checked for pieces of a net that do not reach all its terminals and for pieces under M1.d or M2.d, which get a cut and another question. A wire node joins two edges unless it ends a pin or lengthens a piece along its row. The resource limit is 5e7 for every route, counted over all the rounds of one route, and unknown fails the build. The routes of report/generator.md spend 5.3e5 to 5.6e6 of it, so the largest leaves a margin of about nine. When z3 finds the proposal illegal, the nodes of its unsat core get four units of history and the maze runs on, at most three times. A proposal is never drawn without z3's sat answer.

Routing schedule
----------------

The placements tried are a fixed list of three, each routed with up to three negotiations of at most 300 maze rounds: the placer is asked for at most 5, 5 and 4 nets across any cut. hg_dice_1 routes on the first in about 50 s of one core. The cells and probes of report/generator.md converge within 62 maze rounds, so 300 leaves a margin of almost five, and the 100 rounds of patience cut a refused placement short: a schedule forced to refuse every attempt (capacities 8, 8 and 7) stopped after 112 to 150 rounds an attempt and took 110 s of one core in all. At the schedule's own capacities each placement takes about 40 s, so three refusals would pass the 120 s asked of a latch (signoff/pending, ``build:latch_generator_time``). Each refused placement is cut from the later solves together with its mirror image. When all three are refused, the build fails, and build/place/CELL.json still records the first placement and the figures of every attempt.

A cell file may give its own schedule in its [layout] table, as a list of one to five capacities, each routed with the same rounds, and the deterministic time of the width solve:

.. code-block:: toml

   [layout]
   capacity = [6, 6, 5]
   place_seconds = 60

hg_lihl_1 asks for both, and the generator does not route it yet. Its four elements form a ring, so the two nodes of each element, the middle nodes of its stacks and the node that closes the ring cross most cuts together with d_int and the GATE buffer outputs. Its constructed first placement carries 18 nets across its fullest cut, and CP-SAT found no placement within 5 nets in the 4 s of the other cells. The runs below placed its trial widths (64 fingers) once each and routed the placement with one negotiation of 300 rounds. The first group came before the generator tied the drains of MP3 and MN3 to their own rails, so their route drew those drains on the rail of their row, which LVS refused (Supply terminals in the other row, above). The second group has the ties, with the placement's tie constraint.

========================  =============  =====  =================  ===========================================
ties                      place_seconds  sites  placement CPU (s)  route
========================  =============  =====  =================  ===========================================
none, capacity 5          60             66     424                2 nodes left overused after 120 rounds
none, capacity 6          10             none   67                 no placement found
none, capacity 6          20             72     140                routed in 24 s
none, capacity 6          30             67     194                2 nodes left overused after 220 rounds
none, capacity 6          60             61     432                routed in 38 s
none, capacity 7          60             61     372                not tried
none, capacity 8          60             57     319                144 nodes left overused after 219 rounds
tied, capacity 5          60             none   not recorded       no placement found
tied, capacity 6          60             62     387                29 nodes left overused after 150 rounds
tied, capacity 6 (second  60             58     374                89 nodes left overused after 135 rounds
placement of the build)
tied, capacity 6          120            60     not recorded       63 nodes left overused after 189 rounds
tied, capacity 6, wiring  60, 60 s of    62     not recorded       32 nodes left overused after 236 rounds
solve of 60 s             wiring
tied, capacity 6, 4 more  60             66     not recorded       59 nodes left overused after 300 rounds
sites
tied, capacity 6, 8 more  60             70     not recorded       114 nodes left overused after 251 rounds
sites
========================  =============  =====  =================  ===========================================

These runs were made on the working tree with the schedule patched in scripts that are not kept, and the CPU of the later ones, which ran several at once, was not recorded. Routing the tied placements with the ties kept to Metal2 across the band, so that they bar no gate contact, left 35, 53 and 85 nodes overused on the first 62-site placement and the two wider ones, and that restriction was dropped. On the first tied placement the overused nodes lay around the transmission gate TG2, where d_int, X2 and the GATE buffer outputs of TG2 meet, and around element C2 and its ties. Each tie is a vertical wire in its contact column, which bars the Metal1 band of both neighbouring gate columns or, in Metal2, every Metal2 row across three columns, and the cut count does not see it. The cell file keeps capacity [6, 6, 5] and 60 deterministic seconds, which give the placements above, and hg_lihl_1 is not in the Makefile's cells.

Drawing
-------

klayout.db draws the placement and route with the kit's layer numbers. Metal1 and Metal2 of each net are merged into one region, nodes of one net in neighbouring columns of a row are joined, and notches narrower than M1.b or M2.b within one net are filled, snapped to 5 nm. Where a device shares its contact with a narrower neighbour, its diffusion is cut back to Gat.d from the neighbour's gate. A gate line runs on to each contact of its group and to its strap. Pins are written on the Metal1 pin layer (8/2) as their bars, and the pins, the rails, X0 to X3 and every other label of the cell file on Metal1 text (8/25) in the top cell.

The LEF abstract gives each signal pin as the Metal1 of its net and every shape of Metal2 as an obstruction, whatever its net, because the block router must keep its own Metal2 clear of it.

Known limits
------------

hg_dice_1 at its present widths routes on its second placement within 5 nets a cut at 37 sites (67.1 um2), over its area goal of 46.3 um2 (25 sites, which the bound over both rows reaches) and 2.2 times the area of sg13g2_dlhq_1. Its fullest cut carries 5 nets against 8 slots: the maze converges only with some slots of a cut to spare, because the vias, the ways from each terminal to its row and the pins' clearance take room that the cut count does not see. Each pin keeps up to fifteen Metal2 nodes clear, so a small cell with many pins may find no route (hg_case_split, four pins in five sites, is a listed miss in tests/test_route.py). The router has no wire-length objective, so it may leave detours, and the compact hg_dice_1 still extracts about three times the wiring of sg13g2_dlhq_1 (the figure hg_dice_1.wiring_fF of ``signoff run``). It does not connect a gate to a supply net. A diffusion of the widest devices has one contact a side, whose resistance the extraction of ``signoff extract`` does not carry. The Metal2 inside the cells obstructs every platform vertical Metal2 track over them (report/generator.md), and the routed block measures what that costs.
