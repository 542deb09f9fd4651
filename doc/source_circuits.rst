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

``tools/sizing.py`` (``make report-sizing``) sizes both latches on their schematics. It multiplies the committed widths of three groups together: the storage devices (every device of C1 to C4 in hg_lihl_1), the transmission gates and the D driver, by factors of 0.7, 1.0 and 1.4, of 1.5, 2.0 and 3.0, and of 1.5 and 2.0, on a 0.01 um grid with 0.30 um as the least width. A first sweep (run on ad98490) took gate factors of 1.0 to 2.0 and driver factors of 1.0 and 1.5. There 18 of its 24 points with a gate or driver factor of 1.0 wrote nothing at some write point, and none of the four best DICE points wrote in every mismatch sample, so the grid was moved to wider transmission gates and drivers. Every point is judged as follows.

1. The least GATE-high width that writes each value is searched (``tools/latch_bench.py``, 20 to 2000 ps in 10 steps) at ss, sf and fs, 1.08 V, -40 C and 125 C. A point that does not write at one of these twelve points is refused. Otherwise its range width W is the slowest of the twelve writes over 0.8, so every point writes within 0.8 W.
2. The least pair charge of the six pairs and both stored values is found with the strike bench's search at the typical corner, with the D-to-Q delay beside sg13g2_dlhq_1's and the placer's bound over both rows in sites (doc/generator.rst). The run named below gave the bound of the PMOS row alone, which was 21 to 23 sites for hg_dice_1.
3. A point whose W is over 1000 ps is listed and never picked. This bound is the project's. The first sweep chose an LIHL point with W = 2489 ps, which would ask the users for a GATE pulse ten times that of sg13g2_dlhq_1 at the slow corner (236 ps in the kit's Liberty).
4. Accepted points are ranked by least pair charge, and among the points within 5 % of the best the one with the smallest W comes first.
5. The ranked points are tried in turn, at most four, with 100 mismatch samples (seeds 1 to 100, the kit's mismatch section of the corner) at the skewed corner, temperature and value with the slowest write, each a single pass or fail write at 0.8 W. The first point whose samples all write is chosen.

report/sizing.md holds the table of every point, the mismatch trials and the choice. In its run (make report-sizing on 604380c, 4532 ngspice runs for hg_dice_1 and 3622 for hg_lihl_1, 25 minutes and 186 core-minutes on 8 cores) the chosen points are these.

==========  ===================  =====================  ========  =====================================  ================
latch       storage, gate,       transmission gates     W (ps)    slowest write                          least pair (fC)
            driver factors       N / P (um)
==========  ===================  =====================  ========  =====================================  ================
hg_dice_1   1, 3, 2              2.55 / 3.36            204       163 ps, ss, -40 C, writing 0           9.68
hg_lihl_1   1, 2, 2              3.00 / 6.00            999       799 ps, ss, -40 C, writing 1           10.98
==========  ===================  =====================  ========  =====================================  ================

The DICE point with the highest least pair charge (storage 1.4, gate 3, driver 2, 13.02 fC) wrote in 97 of 100 samples at fs, -40 C, and the LIHL point with 12.00 fC (storage 1, gate 3, driver 2) in 99 of 100, so both were passed over. For hg_lihl_1 the slowest skewed write is at fs, -40 C, writing 1. Every hg_lihl_1 point with a storage factor of 1.4 failed to write a 1 at ss, -40 C within 2000 ps. The schematic of hg_lihl_1 carries the chosen widths, and its cell file carries W rounded up to the picosecond.

The layout generator of 604380c routed no placement of the chosen hg_dice_1. Its transmission gates split into three fingers each and its D driver into four and two, 38 devices in all, and on each of its five placements (35 and 37 sites compact, 62, 64 and 66 sites spread) the maze found no legal proposal in Metal1 nor with Metal2. hg_dice_1 is therefore drawn at storage 1, gate 2 and driver 2 (transmission gates 1.70 / 2.24 um, 34 devices). That point writes at all twelve write points with W = 221 ps (slowest write 176 ps at ss, -40 C, writing 1) and has a least pair charge of 9.19 fC, 5 % under the chosen point's. It was not chosen because it wrote in only 98 of 100 mismatch samples at its worst skewed point (fs, -40 C, writing 1, report/sizing_points.md). The present generator routes the chosen point as the probe tests/fixtures/dice_gate3 (report/generator.md), and the sizing that accounts for the wiring of its own layout decides the widths that hg_dice_1 takes (signoff/pending, ``build:dice_chosen_point``).
