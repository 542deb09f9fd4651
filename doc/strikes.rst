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

Each search first runs Q = 0, which must recover, and then 200 fC. A strike that the latch survives at 200 fC is reported at 200 fC, flagged, and not searched further, so it costs two runs. Otherwise the critical charge is the least charge found to upset in 10 bisection steps on a logarithmic scale between 0.1 and 200 fC, which resolves it to 0.75 %.

==============  ========================================================  ===============
search          struck                                                    per stored value
==============  ========================================================  ===============
single          each storage node                                         4
pair            both nodes of each of the six pairs, equal charge at once 6
gate            each node of both GATE buffer chains                      4
reference       qint and qint_b of sg13g2_dlhq_1                          2
==============  ========================================================  ===============

qref is the least critical charge of the reference searches. No node of the kit latch upsetting at 200 fC stops the bench, and qref is confirmed by a run at 0.9 times its value, which must recover, and one at 1.1 times, which must upset. A pair recovers when its critical charge is above qref.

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

The locked rows dice_qcrit (at least 100 fC) and dice_pair (at least 1, printed only) and the project row dice_gate_qcrit (at least 100 fC) read these figures at every corner of the configuration: typ, slow, and the skewed corners sf and fs at 1.08 V and 125 C that the write bench brought in.

Cost
----

Single and gate searches that recover take two runs, a pair that upsets takes 12 and each reference search 12, with two confirming runs. A run simulates 3.2 ns with a largest step of 10 ps. report/strikes.md gives the runs and core-minutes of its run at each corner.
