Strike bench
============

The upset figures of a latch come from ``python -m hullguard.strike CELL --kit build/extracted/sg13g2_dlhq_1.spice``, which ``signoff run`` starts as the command bench strike_CELL at every corner of the configuration. The bench includes $SIGNOFF_HEADER (the corner's models, temperature and VDD) and $SIGNOFF_NETLIST (the extracted cell) in its own decks, runs each deck in a folder of its own under $SIGNOFF_DIR/runs with the kit's .spiceinit and ``set num_threads=1``, and prints one line per figure. It also writes $SIGNOFF_DIR/strike.json, from which ``make report-strikes`` writes report/strikes.md. The Makefile extracts sg13g2_dlhq_1 with ``signoff extract`` before ``signoff run``.

Stimulus
--------

Each run starts with GATE high and D at the stored value, so the operating point holds that value. GATE falls at 0.2 ns and D turns to the other value at 0.4 ns, so a transmission gate that opens writes the wrong value. The strike starts 1 ns after GATE falls. It is a current of Q/(100 ps - 20 ps) times (exp(-t/100 ps) - exp(-t/20 ps)) (Messenger, "Collection of charge on junction nodes from ion tracks", IEEE Trans. Nucl. Sci. 29, 1982), whose integral is Q. A node at 1 loses the charge to VSS and a node at 0 gains it from VDD. The current runs through a zero-volt source, and every run checks that the charge it delivered is within 1 % of Q.

The latch has recovered when every storage node lies within 10 % of the supply of its stored level 2 ns after the strike starts. The cell file names the struck nodes:

.. code-block:: toml

   [strike]
   storage = {X0 = 1, X1 = 0, X2 = 1, X3 = 0}
   gates = {gate_b1 = 1, gate1 = 0, gate_b2 = 1, gate2 = 0}

Storage levels are those of a stored 1 (a stored 0 inverts them), and gate levels are those of the hold phase. A node of the cell file that is not a net of the netlist stops the bench.

Searches
--------

Each search first runs Q = 0 and then 200 fC. A latch that does not keep its value with no strike at all is given a critical charge of 0 fC, which fails every row that reads it, while the kit latch of the reference must keep it, or the bench stops. A strike that the latch survives at 200 fC is reported at 200 fC, flagged, and not searched further, so it costs two runs. Otherwise the critical charge is the least charge found to upset in 10 bisection steps on a logarithmic scale between 0.1 and 200 fC, which resolves it to 0.75 %.

==============  ========================================================  ===============
search          struck                                                    per stored value
==============  ========================================================  ===============
single          each storage node                                         4
pair            both nodes of each of the six pairs, equal charge at once 6
gate            each node of both GATE buffer chains                      4
reference       qint and qint_b of sg13g2_dlhq_1                          2
==============  ========================================================  ===============

qref is the least critical charge of the reference searches. No node of the kit latch upsetting at 200 fC stops the bench, and qref is confirmed by a run at 0.9 times its value, which must recover, and one at 1.1 times, which must upset. A pair recovers when its critical charge is above qref.

The benches of both latches run at the same corner at once and need the same reference, so it is searched once per corner. The first bench to ask holds a lock on build/strike_reference/KEY.lock while it searches and writes KEY.json, and the other reads that record. KEY is a digest of the corner's header, the kit latch's netlist, the bench's own source and its supply, judging time and tolerance, so a change to any of them searches again. strike.json records whether the bench searched the reference or read it (reference_shared).

Figures
-------

==========================  ====================================================================
figure                      meaning
==========================  ====================================================================
qcrit_xN_sV_fC              critical charge of storage node XN with stored value V
qcrit_min_fC                least of the single-node charges
qref_fC                     reference charge of sg13g2_dlhq_1
pair_xA_xB_sV_fC            critical charge of a pair
pair_xA_xB_sV_recovers      1 when the pair's charge is above qref
pair_min_ratio              least pair charge over qref
gate_qcrit_NODE_sV_fC       critical charge of a GATE buffer node, D at the other value
gate_qcrit_min_fC           least of the gate-node charges
==========================  ====================================================================

The locked rows dice_qcrit and lihl_qcrit (at least 100 fC) and dice_pair and lihl_pair (at least 1, printed only) and the project rows dice_gate_qcrit and lihl_gate_qcrit (at least 100 fC) read these figures at every corner of the configuration: typ, slow, and the skewed corners sf and fs at 1.08 V and 125 C that the write bench brought in.

Guarantee rows
--------------

signoff/hullguard.guarantee.toml, which signoff/hullguard.toml includes, holds one row for every pair and stored value of hg_dice_1 (dice_guarantee_x0_x2_s1 and so on). Its min is the lowest pair charge over the four corners less 5 %, rounded down to 0.01 fC, and it is the charge that the datasheet promises. ``make guarantee`` writes the file with ``tools/guarantee.py`` from the records of ``make report-strikes``. The tool raises a row and refuses to lower one, so a rerun on weaker figures fails and leaves the file as it was. A pair that recovers at 200 fC everywhere is guaranteed 190 fC, a bound from the search's top charge. hg_lihl_1 gets its rows after its sizing with the wiring of its layout, because rows taken now from its schematic could never be lowered, and the resizing of hg_dice_1 cost about 8 % of its pair margin.

Planted faults
--------------

tests/faults/x1_c2_coupling_cut.patch cuts the gates of MP1, MP2 and MN3 of element C2 from X1 and leaves them on a net of their own, x1_c2, which nothing drives. Its voltage is whatever the operating point of ngspice settles on, and at sf it leaves hg_lihl_1 unable to keep a 1 with no strike at all (0 fC), while at typ its least single charge falls from 200 fC to about 2 fC. The fault must fail lihl_qcrit/schematic. tests/faults/mp3_removed.patch removes MP3 from all four elements. It waits for the guarantee rows of hg_lihl_1 that it must fail, and its effect on the pairs of the schematic is recorded in doc/design_review.rst.

The paper's injection
---------------------

``tools/injection.py`` runs the upset model of section 3.3 of the LIHL paper beside the charge strikes, at the typical corner, on every single node and pair of both latches and on qint and qint_b of sg13g2_dlhq_1. A voltage source leaves the node's stored level at the instant of the charge strikes, reaches the opposite rail after 20 ps and is back after another 100 ps (the paper's 0.9 V peak at 0.9 V, scaled to the supply). It reaches the node through an ngspice switch (10 ohm on, 1e12 ohm off) that is closed only from the start of the rise to the end of the fall, and a diode (is = 1e-12 A, emission coefficient 0.005) that lets it pull the node towards the opposite rail and never back. The judge is the strike bench's. The tool fails when no single node of sg13g2_dlhq_1 upsets, because such an injection measures nothing.

In the run of ``make report-strikes`` on cd24759 (report/strikes.md), sg13g2_dlhq_1 upsets when qint is forced, alone or with qint_b, and recovers when qint_b alone is forced. hg_dice_1 and hg_lihl_1 (its schematic) recover on every single node and upset on the same four neighbouring pairs, X0-X1 and X2-X3 storing 0 and X0-X3 and X1-X2 storing 1, the pairs of the elements that latch, whose charges lie near qref. The paper's own upset model therefore does not account for the difference from its Table 1: the reconstruction of the LIHL loses the same pairs under the injection as under the charge strikes.

Without the diode the source also pulls the node back to its stored level during the fall, and then even the unhardened kit latch recovers: qint_b rose only to 0.75 V before it returned. No node of any latch upset with the switch alone or with 1, 3, 10, 20, 30, 50 or 100 kohm in series, where the series resistance also keeps the node from reaching the peak. These runs were made on the working tree (``tools/injection.py --two-way`` and ``--series``) and are not kept.

Cost
----

Single and gate searches that recover take two runs, a pair that upsets takes 12 and each reference search 12, with two confirming runs. A run simulates 3.2 ns with a largest step of 10 ps. report/strikes.md gives the runs and core-minutes of its run at each corner.
