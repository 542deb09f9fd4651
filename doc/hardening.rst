Hardening
=========

hg_dice_1 stores its state on four nodes, X0 to X3, in a dual interlocked storage cell (DICE). Each node is driven by two devices whose gates are on two other nodes, so a strike that flips one node is restored by the other three. A strike that flips X0 and X2 together, or X1 and X3 together, is not restored, because the two nodes it leaves untouched are then driven to the wrong value as well ("LIHL: Design of a Novel Loop Interlocked Hardened Latch", section 2, on the DICE and its non-adjacent node upsets). One ion can reach two nodes when their diffusions lie close together, which is why the layout keeps the sensitive nodes apart. Increased node spacing is one of the layout measures that the same paper lists in section 1.

Spacing is the only layout measure in release 1. Guard rings are part of the row template but no cell uses one yet. Spacing lowers the chance that one ion reaches both nodes of a pair, and no critical charge credits it, because the strike benches inject charge into the extracted netlist.

Node spacing
------------

The placement keeps every diffusion piece of one node of a listed pair at least d_min = 2.0 um from every diffusion piece of the other, edge to edge. A piece runs from the gate edge to the far edge of its diffusion contact. Pieces in different rows are compared by their Euclidean distance. d_min is more than the distance between neighbouring diffusions of one row (0.21 um at a break, and under 1 um across a gate), so it binds in every DICE.

Listed pairs
------------

hg_dice_1 lists ten pairs in its cell file. X0 to X3 and the four gate nodes are labelled on Metal1 in the top cell, so the spacing bench can measure the pairs in the drawn layout.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Pairs
     - Reason
   * - X0-X2, X1-X3
     - The pairs that the storage cannot restore. They are the pairs of the locked specification (dice_x0_x2_spacing and dice_x1_x3_spacing).
   * - X0-X1, X1-X2, X2-X3, X3-X0
     - Neighbouring storage nodes. Schematic trials of both latches gave lower pair critical charges for these pairs than for X0-X2 and X1-X3, so they are listed from the start.
   * - gate_b1-gate_b2, gate_b1-gate2, gate1-gate_b2, gate1-gate2
     - Each transmission gate has its own GATE buffer chain of two inverters. A strike that reaches one node of each chain in the hold phase opens both transmission gates, and D is written into X0 and X2 together. With one shared buffer, a schematic trial of a DICE was upset this way at 43 to 77 fC.

The gate nodes within one chain are not paired, since a strike on one chain opens only one transmission gate, which the storage restores.

Cost of the spacing
-------------------

The placement of hg_dice_1 at its first widths, before the sizing sweep (doc/source_circuits.rst), was run twice with the generator's default limits, once with the ten pairs at d_min and once with no pairs (``place(cell, Template(), pairs=[])`` from ``hullguard.layout.place``). The second run is not part of CI.

.. list-table::
   :header-rows: 1

   * - Placement of hg_dice_1
     - Sites
     - Area (um2)
     - Bound (sites)
     - Status
     - Least pair spacing (um)
   * - ten pairs at 2.0 um
     - 23
     - 41.73
     - 23
     - optimal
     - 2.008 (X1-X2)
   * - no pairs
     - 22
     - 39.92
     - 16
     - feasible
     -

The run with pairs proved its width, while the run without pairs stopped at 22 sites with a bound of 16. The pairs therefore cost at least one site and at most seven in placement. Neither placement was routed by the generator of that time. The drawn hg_dice_1, at the sized widths, comes from a compact placement that the placer keeps within the router's capacity (doc/generator.rst), so its width is set by the routing capacity as much as by the pairs. Its claimed spacings are listed below (build/place/hg_dice_1.json of the run in report/generator.md), and the spacing bench that measures them in the extracted layout comes with a later issue.

.. list-table::
   :header-rows: 1

   * - Pair
     - Claimed spacing (um)
   * - X0-X2
     - 2.045
   * - X1-X3
     - 10.532
   * - X0-X1
     - 4.951
   * - X1-X2
     - 2.720
   * - X2-X3
     - 2.428
   * - X3-X0
     - 2.041
   * - gate_b1-gate_b2
     - 2.680
   * - gate_b1-gate2
     - 2.170
   * - gate1-gate_b2
     - 5.740
   * - gate1-gate2
     - 5.230
