Source circuits
===============

Both hardened latches store a bit on four nodes X0 to X3, write D into X0 and X2 through two transmission gates while GATE is high, and drive Q from X1 through an inverter. D is buffered inside the cell (d_n, then d_int), and each transmission gate has its own GATE buffer chain (gate_b1 and gate1 for TG1, gate_b2 and gate2 for TG2), so that one strike on a buffer node opens one gate only. While the latch stores a 1, X0 to X3 are at 1, 0, 1, 0.

DICE
----

hg_dice_1 is the dual interlocked storage cell (Calin, Nicolaidis and Velazco, IEEE Trans. Nucl. Sci. 43, 1996). Node Xi is pulled up by a PMOS whose gate is X(i-1) and pulled down by an NMOS whose gate is X(i+1), indices modulo 4. The widths are those of cells/hg_dice_1/hg_dice_1.spice.

======  ====  ======  =======  ======  ==========================================
device  kind  drain   gate     source  role
======  ====  ======  =======  ======  ==========================================
XP0     PMOS  X0      X3       VDD     pull-up of X0
XN0     NMOS  X0      X1       VSS     pull-down of X0
XP1     PMOS  X1      X0       VDD     pull-up of X1
XN1     NMOS  X1      X2       VSS     pull-down of X1
XP2     PMOS  X2      X1       VDD     pull-up of X2
XN2     NMOS  X2      X3       VSS     pull-down of X2
XP3     PMOS  X3      X2       VDD     pull-up of X3
XN3     NMOS  X3      X0       VSS     pull-down of X3
XT1N    NMOS  X0      gate1    d_int   TG1
XT1P    PMOS  X0      gate_b1  d_int   TG1
XT2N    NMOS  X2      gate2    d_int   TG2
XT2P    PMOS  X2      gate_b2  d_int   TG2
XQP     PMOS  Q       X1       VDD     output inverter
XQN     NMOS  Q       X1       VSS     output inverter
======  ====  ======  =======  ======  ==========================================

A single node that flips is restored by the two nodes that it does not control. Pairs of neighbouring nodes also overturn the state, and at a lower charge than X0 with X2 or X1 with X3 (report/strikes.md).

Loop interlocked hardened latch
-------------------------------

hg_lihl_1 follows "LIHL: Design of a Novel Loop Interlocked Hardened Latch" (Electronics 10, 2021), section 3. The paper's figure 8, its schematic, is not available, so the schematic is reconstructed from the text of sections 3.1 to 3.3. Four cross-coupled elements C1 to C4 each join two neighbouring nodes a = X(i-1) and b = Xi: C1 joins X0 and X1, C2 joins X1 and X2, C3 joins X2 and X3 and C4 joins X3 and X0. Each element has an upper node A and a lower node B of its own (c1_a, c1_b and so on in cells/hg_lihl_1/hg_lihl_1.spice).

======  ====  =====  ====  ======  ===================================================
device  kind  drain  gate  source  role
======  ====  =====  ====  ======  ===================================================
MP1     PMOS  A      a     VDD     upper device of the pull-up stack of b
MP2     PMOS  b      a     A       lower device of the pull-up stack of b
MP3     PMOS  VSS    b     A       charging device, discharges A while b is low
MN1     NMOS  B      b     VSS     lower device of the pull-down stack of a
MN2     NMOS  a      b     B       upper device of the pull-down stack of a
MN3     NMOS  VDD    a     B       charging device, charges B while a is high
TG1     both  X0     gate  d_int   writes D into X0 while GATE is high
TG2     both  X2     gate  d_int   writes D into X2 while GATE is high
output  both  Q      X1    rails   inverter from X1 to Q
======  ====  =====  ====  ======  ===================================================

The sentences of the paper that place each device are these, quoted from section 3.1 unless another section is named.

======================  ==========================================================================================
device                  supporting text
======================  ==========================================================================================
MP1, MP2 (gate a)       "When node X0 is logic 0, MP1 and MP2 are both turned on, while MP3 is turned off."
MP2 (drain b)           "Hence, X1 is logic 1" (in the same passage: the stack gated by X0 raises X1)
MP3 (drain VSS)         "This structure consists of MP3 connected to GND, and MN3 connected to VDD."
MP3 (gate b, source A)  "Node A was discharged to GND through MP3 in C1" while X0, X1 are 1, 0 (section 3.2)
MN1, MN2 (gate b)       "Hence, X1 is logic 1, and MN1 and MN2 are turned on, while MN3 is turned off."
MN3 (drain VDD)         "This structure consists of MP3 connected to GND, and MN3 connected to VDD."
MN3 (gate a, source B)  "Node B was charged to VDD through MN3 in C1" while X0, X1 are 1, 0 (section 3.2), and
                        "When X0 was inverted, MN3 was turned off, MP1 and MP2 were turned on, and node A was
                        charged." (section 3.2)
C1 on X0 and X1         "Through the cross-coupled structure, a self-latching structure C1 comprises X0 and X1"
C2 on X1 and X2         "Since X1 is 1 and X2 is 0, the cross-coupled structure C2, composed of X1 and X2, cannot
                        be turned on."
C3 on X2 and X3         "Similarly, a self-latching structure C3 comprises X2 and X3."
C4 on X3 and X0         "When the input signal D is 1, C4 is turned on due to X0 being 1 and X3 being 0."
TG1, TG2                "TG1 and TG2 are transmission gates controlled by clock (CLK) and its inverted signal
                        (CLKB)." and "X0 and X2 are controlled by the transmission gate"
output inverter         "X1 was connected to output Q through an inverter"
======================  ==========================================================================================

With D low, X0 to X3 hold 0, 1, 0, 1, C1 and C3 latch and C2 and C4 block, as section 3.1 states. While an element blocks, MP3 holds A near the PMOS threshold above VSS and MN3 holds B near VDD less the NMOS threshold, so an upset must first recharge the middle node of a stack before it reaches the next storage node.

MP3's gate is placed on b because two states fix it. With X0, X1 at 0, 1 section 3.1 has MP3 off, and with X0, X1 at 1, 0 section 3.2 has it discharging A, so its gate follows X1 and not X0. One sentence of section 3.2 disagrees: when X0 is upset from 0 to 1, "MP1, MP2, and the cross-coupled structure C1 were then turned off, and MP3 was turned on". A PMOS turns on when its gate falls, and neither node of C1 falls as X0 rises (X1 is still 1 at that moment), so no placement of its gate satisfies this sentence together with section 3.1. The reading above keeps the states of sections 3.1 and 3.2, and MN3's gate is placed on a by the same argument.

The rival reading
-----------------

The other reading that the text allows ties the gates of MP3 and MN3 to the rails (VSS and VDD), so that both always conduct, as plain "connected to GND" and "connected to VDD" charging paths. It was simulated on the schematic with the trial widths of cells/hg_lihl_1/hg_lihl_1.spice at the typical corner (tt, 1.20 V, 25 C) by ``tools/lihl_reading.py``, which runs the strike bench's searches (doc/strikes.rst) on both readings. The figures below are from ``tools/lihl_reading.py --jobs 4`` run on commit 6c4923f (333 ngspice runs, 5.5 and 6.1 core-minutes in two runs with the same figures).

======================  ======  ======  ======  ======  ===================
reading                 X0 (V)  X1 (V)  X2 (V)  X3 (V)  supply current (uA)
======================  ======  ======  ======  ======  ===================
chosen                  1.200   0.000   1.200   0.000   0.001
MP3, MN3 on the rails   0.859   0.338   0.859   0.340   170.5
======================  ======  ======  ======  ======  ===================

The rival holds its nodes 0.34 V off the rails and draws 170 uA in the hold phase, because each always-on charging device fights the stack above or below it. It fails the strike bench's recovery criterion (every node within 10 % of the supply of its level) with no strike at all. Judged instead on the side of half the supply (within 40 % of the supply of its level), its charges are far below the chosen reading's.

=======  ======  ==============  ===================================
strike   stored  chosen (fC)     MP3, MN3 on the rails, half supply
=======  ======  ==============  ===================================
X0       1       200, recovers   40.55
X0       0       200, recovers   117.20
X1       1       200, recovers   7.86
X1       0       200, recovers   200, recovers
X2       1       200, recovers   200, recovers
X2       0       200, recovers   194.15
X3       1       200, recovers   200, recovers
X3       0       200, recovers   200, recovers
X0-X1    1       200, recovers   6.98
X0-X1    0       10.90           1.49
X0-X2    1       31.97           7.80
X0-X2    0       34.18           7.46
X0-X3    1       9.97            1.04
X0-X3    0       200, recovers   103.31
X1-X2    1       11.06           1.54
X1-X2    0       200, recovers   148.62
X1-X3    1       28.82           4.64
X1-X3    0       27.97           5.19
X2-X3    1       200, recovers   200, recovers
X2-X3    0       9.90            1.12
=======  ======  ==============  ===================================

The rival reading was not chosen for three reasons. A device whose gate is on a rail cannot be turned on and off, and section 3.1 turns MP3 and MN3 off in named states. The paper claims a latch that holds its state and tolerates double node upsets (Table 1), and the rival holds degraded levels with a static current of 170 uA and loses a pair to 1 fC. The chosen reading gives, at the same widths, the figures of the plan's second trial (X0-X2 32 and 34 fC, X1-X3 29 and 28 fC, weakest neighbouring pair 9.9 fC).

Sizing sweep
------------

``tools/sizing.py`` (``make report-sizing``) sizes hg_dice_1 on its schematic, loaded with the wiring of its own layout. It scales three groups of devices together from the first widths of the study: the storage devices, the transmission gates and the D driver. The [sizing] table of the cell file gives the factors at which the committed schematic is drawn, and the sweep stops when the schematic does not hold them.

==================  =========  =========
group               NMOS (um)  PMOS (um)
==================  =========  =========
storage             0.34       0.65
transmission gates  0.85       1.12
D driver            0.85       2.24
==================  =========  =========

The grid takes storage factors of 0.5, 0.7, 1.0 and 1.4, gate factors of 2, 2.5 and 3, and driver factors of 1.5, 2 and 2.5, 36 points. A width is rounded to the 5 nm grid of the fewest fingers that its row allows, and 0.30 um is the least width, so storage factors 0.5 and 0.7 give the same NMOS. Two earlier sweeps had no wiring. The sweep of ad98490 took gate factors of 1 to 2, and that of 604380c chose gate 3 with W = 204 ps. The first drawn hg_dice_1 then needed 380 to 389 ps of GATE high at ss, 1.08 V, -40 C, writing 1 after extraction, against 175 ps on its schematic, because its spread layout put 3.7 to 7.3 fF of wiring on each storage node and on d_int.

Wiring estimate
~~~~~~~~~~~~~~~

The generator draws every point in a folder of its own, with the schedule of attempts that it uses for a cell. A point on which the generator gives up takes its first placement and is marked as having no route. In that layout each of the nine nets X0 to X3, d_int, gate_b1, gate1, gate_b2 and gate2 has a terminal count and a span. The terminals are the gate columns and diffusion columns of the net, where a diffusion shared by neighbouring fingers counts once, and the span is the distance between the outermost of them. The net's wiring is estimated as

.. code-block:: text

   C = a * terminals + b * span

and the trial schematic carries it as a capacitor to VSS. a and b are fitted by least squares, neither below zero, on the drawn cell. The capacitors of build/extracted/hg_dice_1.spice are summed on both of their nets, and the terminals and spans come from build/place/hg_dice_1.json. The fit refuses a record whose placement did not route and an extraction whose transistor width differs from the committed schematic's, so it never calibrates on a stale build. report/sizing.md sets the fit beside the extraction net by net.

Judging a point
~~~~~~~~~~~~~~~

1. The least GATE-high width that writes each value is searched (``tools/latch_bench.py``, 20 to 2000 ps in 10 steps) at ss, sf and fs, 1.08 V, -40 C and 125 C. A point that does not write at one of these twelve points is refused. Otherwise its range width W is the slowest of the twelve writes over 0.8, so every point writes within 0.8 W.
2. The least pair charge of the six pairs and both stored values is found with the strike bench's search at the typical corner. The D-to-Q delay and the write energy are measured at the typical corner beside sg13g2_dlhq_1 extracted. The write energy (``tools/latch_bench.py energy``) is the supply energy from 0.1 ns before D turns, while GATE is low, until 2 ns after a 1000 ps GATE pulse has written the new value, less leakage and less the charge of the 23.4 fF load when Q rises. Both values are averaged.
3. A point whose W is over 1000 ps is listed and never picked. This bound is the project's.
4. Accepted points are ranked by least pair charge, and among the points within 5 % of the best the one with the smallest W comes first. Points whose bound over both rows (doc/generator.rst) is within the 25 sites of the area goal of 46.3 um2 come before all others, and among them the points that the generator routes.
5. The ranked points are tried in turn, at most four, with 100 mismatch samples (seeds 1 to 100, the kit's mismatch section of the corner) at the skewed corner, temperature and value with the slowest write, each a single pass or fail write at 0.8 W. The first point whose samples all write is chosen.

The loop
~~~~~~~~

Sizing, layout and extraction ran twice, as the plan allows. The write width of the extracted cell comes from the write bench of ``signoff run`` (doc/write.rst), whose least_ps is the least pulse that writes.

=====================  ==========================================  ==========================================
                       first pass                                  second pass
=====================  ==========================================  ==========================================
run                    make report-sizing on 138521c               make report-sizing on ca3cea8
calibrated on          storage 1, gate 2, driver 2, 36 sites       storage 0.7, gate 2, driver 2, 37 sites
a, b                   0.275 fF, 0.318 fF/um                       0.204 fF, 0.432 fF/um
spans taken from       each point's first placement                each point's layout as drawn
choice                 storage 0.7, gate 2, driver 2               the same
W                      302 ps                                      327.4 ps (328 in the cell file)
predicted slowest      241.6 ps (ss, -40 C, writing 1)             261.9 ps (ss, -40 C, writing 1)
extracted least write  291.8 ps, 21 % over (at 763e421)            291.8 ps, 11 % over (at 4fd4d63)
=====================  ==========================================  ==========================================

The generator routed the chosen point on its second placement, not on the first placement from which the first pass had taken the spans. X2 spans 15.3 um there, and its extracted wiring (8.67 fF) was twice the first pass's estimate (4.31 fF). Over the nine nets the first pass estimated 34.6 fF against 39.8 fF extracted. The second pass therefore takes the spans from the layout as drawn, and it chose the same point, so its estimate of the chosen point is the fit on that point's own extraction (38.96 fF against 39.77 fF).

The remaining 11 % is not wiring that the estimate misses. The following runs of ``tools/latch_bench.py write --netlist`` at ss, 1.08 V, -40 C, writing 1 were made on copies of the extraction of 763e421 (the same layout), edited for this study and not kept.

=================================================================================  ==================
netlist                                                                            least write (ps)
=================================================================================  ==================
extracted                                                                          287.9
extracted, each coupling capacitor replaced by one to VSS on each of its nets      227.9
the same, without junction areas and perimeters                                    231.0
schematic with the extracted totals of the nine nets to VSS, as the sweep loads    270.3
the same with pre_layout=0 on every device                                         235.1
=================================================================================  ==================

Coupling between storage nodes that move apart during a write adds about 26 % to the write, as a Miller capacitance does. A capacitor to VSS cannot carry it. The kit's pre-layout parasitics (pre_layout=1, the default of a schematic device) add about 15 % to the schematic and make up for part of the coupling, and the junction areas matter little. The sweep's estimate therefore predicts the extracted cell 7 to 11 % fast at this point, depending on how well the totals are fitted. The difference stays on signoff/pending.

The chosen point
~~~~~~~~~~~~~~~~

hg_dice_1 is drawn at storage 0.7, gate 2 and driver 2: storage devices of 0.30 um (NMOS) and 0.455 um (PMOS), transmission gates of 1.70 um and 2.24 um, and a D driver of 1.70 um and 4.48 um. Its least pair charge on the schematic with wiring is 10.90 fC (X0-X3, storing 1), against 4.9 fC in the plan's first trial. The point with storage 1.0 that the ranking preferred (12.83 fC) wrote in 97 of 100 samples at fs, -40 C, writing 1. The one with driver 1.5 (12.55 fC) has no route in the generator, and in the first pass it wrote in 85 of 100 samples. The cell file carries W = 328 ps.

========================  ==================  ======================  ==========================
figure, typical corner    hg_dice_1, sweep    hg_dice_1, extracted    sg13g2_dlhq_1, extracted
========================  ==================  ======================  ==========================
write energy              125.1 fJ            116.8 fJ                38.7 fJ
D to Q, rise/fall         476/517 ps          428/469 ps              273/239 ps
========================  ==================  ======================  ==========================

The sweep's figures are those of the second pass. The extracted ones are from ``tools/latch_bench.py energy`` and ``delay`` with ``--netlist`` on the extractions of 4fd4d63 and of the kit latch, so the extracted energy is a second simulation of the sweep's, 7 % under it. W is 4.1 times the kit latch's 80 ps.

On the extracted cell of 4fd4d63, ``signoff run`` finds both values written by the 262.4 ps pulse of 0.8 W at 11 of the 12 write points and in 29 of the 30 mismatch samples at fs, -40 C. At ss, -40 C a 1 needs 291.8 ps (a margin of 0.90), and sample 3 does not write a 1. Both rows stay on signoff/pending. Every single node and GATE buffer node recovers at 200 fC at all four corners. The least pair charge is 11.06 fC at typ (report/strikes.md), where the sweep gave 10.90 fC on the schematic with wiring, so the strike bench on the extraction is a second simulation of the sweep's figure, 1.5 % above it. The least pair over qref is 0.935 to 1.015 over the corners, under the stretch row dice_pair's 1 at typ, slow and sf. It was 1.015 to 1.093 with the storage devices at the first widths, so the narrower storage devices that the mismatch samples ask for cost about 8 % of the pair margin.

LIHL
~~~~

hg_lihl_1 carries the choice of the sweep of 604380c, which had no wiring (report/sizing.md at that commit). It gave storage 1, gate 2 and driver 2 (transmission gates 3.00 / 6.00 um) with W = 999 ps, a slowest write of 799 ps at ss, -40 C, writing 1, and a least pair charge of 10.98 fC. The LIHL point with 12.00 fC (storage 1, gate 3, driver 2) wrote in 99 of 100 mismatch samples at fs, -40 C, and every point with a storage factor of 1.4 failed to write a 1 at ss, -40 C within 2000 ps. hg_lihl_1 joins the sweep with its wiring once it is drawn and extracted.

The generator places hg_lihl_1 at these widths but does not route it yet (doc/generator.rst), so the sweep has no drawn cell to fit its wiring on. Until the cell is drawn, its strike and write rows are judged on the schematic by ``signoff run`` and its guarantee rows come from the schematic (doc/strikes.rst).
