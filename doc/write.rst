Write bench
===========

A hardened latch is written through transmission gates that fight the storage devices holding the old value, so the shortest GATE pulse that writes depends strongly on the process corner. The cell file states the range width W, the least GATE-high width that writes both values at ss, sf and fs, 1.08 V, -40 C and 125 C on the schematic loaded with the wiring of its layout, over 0.8 (report/sizing.md):

.. code-block:: toml

   [write]
   range_width_ps = 328

``python -m hullguard.write CELL``, started by ``signoff run`` as the command bench write_CELL, checks that the extracted latch writes both values with a GATE pulse of 0.8 W. Like the strike bench it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its own decks and runs each deck in a folder of its own under $SIGNOFF_DIR/runs with ``set num_threads=1``.

Stimulus
--------

GATE is high from the start with D at the old value, falls at 3 ns, D turns to the new value at 4 ns, and the write pulse rises at 5 ns. Edges take 20 ps, and the pulse width is taken between the 50 % points. Q drives 1 fF. Before the pulse every storage node and Q must lie within 10 % of the supply of the old value, otherwise the long first pulse has not written and the value counts as not written. The value is written when every storage node and Q lie within 10 % of the supply of the new value 2 ns after the pulse falls. At the corner itself, though not in mismatch samples, the bench also searches the least pulse that writes each value, between 20 and 2000 ps in 8 steps on a logarithmic scale (1.8 %). Each run simulates the pulse plus 7 ns with a largest step of 5 ps, and the two values run at once.

Figures
-------

================  ===================================================================================
figure            meaning
================  ===================================================================================
pulse_ps          the GATE pulse, 0.8 W
written_V         1 when value V is written, otherwise 0
swing_V           least share of its swing from the old level to the new one that a storage node or Q
                  has covered 2 ns after the pulse (0 when the old value was not held)
settle_V_ps       from the 50 % point of the GATE rise until the last of the storage nodes and Q enters
                  the 10 % band of its new level and stays there (printed only for a written value)
least_V_ps        least pulse that writes value V (not in mismatch samples)
least_ps          the greater of least_1_ps and least_0_ps
margin            pulse_ps over least_ps
written           1 when both values are written
================  ===================================================================================

The swing is printed beside the pass or fail figure so that mismatch samples differ in an analog figure even when none of them writes.

Rows
----

The rows dice_write and dice_write_mismatch in signoff/hullguard.toml ask for written = 1. dice_write runs at the corners slow (ss), sf and fs, all at 1.08 V, each at -40 C and 125 C, which are the twelve write points of the sizing sweep. The typical corner is left out because the latch writes there several times faster than W. dice_write_mismatch runs 30 mismatch samples at fs, -40 C, where hg_dice_1 has its slowest skewed write in the sizing sweep (report/sizing.md).

lihl_write and lihl_write_mismatch ask the same of hg_lihl_1 with the W of its cell file, 999 ps from the sweep of 604380c, which had no wiring. Its mismatch samples run at fs, -40 C, where the mismatch trials of that sweep ran. hg_lihl_1 has no layout yet, so ``signoff run`` judges both rows on its schematic (lihl_write/schematic and lihl_write_mismatch/schematic), and both main rows are on signoff/pending.
