Design review
=============

The plan of the library went through a design review before any design work
started. Three reviewers who had no part in writing it were given the
requirements and the plan and nothing else. One looked at ordinary operation,
one at limits, errors and mode changes, and one at the run-time budget. They
worked concrete cases and used short ngspice, CP-SAT, z3 and ``signoff`` probes
where a number was needed. Each of the thirteen findings below led to a change
of the plan. Finding 13 came from a probe made after the review.

The last column names the test or run that covers each finding in the
repository as it stands. At present the repository holds the rule table reader
(``tech/read_kit.py``), the layout generator ``hullguard.layout`` with CP-SAT
placement and z3 routing, and hg_dly2_1 taken through ``signoff run`` in CI.
hg_dice_1 is built as well and taken through the same checks, from its schematic and cell file to a generated
layout, and ``tools/latch_bench.py`` compares its schematic with sg13g2_dlhq_1.
No other cell, bench or study is built.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Pending rows keyed with the configuration's name and ``build:``
       (``hullguard:build:ITEM``) stopped every ``signoff run`` with a
       configuration error, because such a key must name one of the
       configuration's checks. CI could not pass until release 2 was done.
     - high
     - Rows for unbuilt items are keyed ``build:ITEM`` (for example
       ``build:hg_dly4_1``). Every reason has three words or more.
     - Every CI run of ``signoff run``, which reads signoff/pending.
   * - 2
     - A single ``spacing`` command bench for both hardened latches produced no
       figures, since ``signoff`` needs a ``cell`` key per bench and a command
       that reads $SIGNOFF_NETLIST. Every spacing and claim row would have
       failed, and the d_min fault with them.
     - high
     - One bench per hardened latch (spacing_hg_dice_1, spacing_hg_lihl_1)
       with its ``cell`` key. The bench reads $SIGNOFF_NETLIST and exits
       non-zero when a node label in the GDS is not a net of that netlist.
     - Not built yet. The spacing benches and their missing-label unit test
       come with the spacing issue.
   * - 3
     - The MP3 fault was judged on lihl_pair, which moves by only 3 to 4 % when
       MP3 is removed (X0-X3 at tt, 9.88 to 9.46 fC). No sizing that passes
       the clean latch would fail the faulty one. MP3 mainly sets the X0-X2
       charge with a stored 1 and the X1-X3 charge with a stored 0.
     - high
     - lihl_pair is printed and does not gate. Guarantee rows are written
       after sizing for every pair and stored value, at the lowest corner
       value less 5 %. The MP3 fault is judged on the X0-X2 and X1-X3
       guarantee rows and is listed as a miss if none of them fails.
     - Not built yet. The LIHL, its guarantee rows and its faults are later
       issues.
   * - 4
     - The reconstructed LIHL could not be written at the trial widths. With D
       rising, X0 and X2 stopped between 0.30 and 0.75 V against the
       pull-down stacks of C1 and C3. No width met the old D-to-Q bound of 1.3
       times sg13g2_dlhq_1.
     - high
     - The sizing sweep varies storage devices, transmission gates and the D
       driver together and requires a write at the slow corner. D-to-Q delay
       is reported beside the kit latch and not bounded. Wide transmission
       gates are drawn as fingers.
     - Not built yet. The sizing sweep comes with the LIHL study.
   * - 5
     - lihl_pair failed on the intact LIHL (0.87 at tt). The weakest pairs were
       the neighbouring nodes of the latching element (about 10 fC), not X0-X2
       and X1-X3 (about 30 fC). qref was not defined between qint (11.4 fC)
       and qint_b (49 fC), a fourfold spread. Adding pairs to the spacing list
       cannot change a figure measured on the netlist.
     - high
     - qref is the least charge over qint, qint_b and both stored values. All
       six pairs of both latches are listed for d_min from the start. No
       strike figure takes credit for spacing.
     - Not built yet. The strike bench and the spacing benches are later
       issues.
   * - 6
     - CI at 55 minutes on 8 cores would take about 190 minutes on a 2-core
       machine. Characterisation needed about 810 runs per latch and corner at
       1 to 2.4 s each, and ngspice runs two threads unless told otherwise.
     - high
     - The budget is kept in core-minutes (145 for release 1). Constraint
       searches start from the neighbouring table point's bracket and take at
       most 4 steps. Strike searches take 10 steps and stop when the top
       charge recovers. Every copied .spiceinit sets ``num_threads=1``.
       Release 2 starts with an issue that cuts run counts.
     - tools/schematic_delay.py copies the kit .spiceinit with
       ``set num_threads=1``. .ci/run prints wall time and core-minutes for
       each stage on every run. The constraint-search limits come with the
       characteriser, which is not built yet.
   * - 7
     - Requiring a placement proven optimal within the limit failed every
       latch. With one CP-SAT worker a 22-transistor DICE model reached 19
       sites against a bound of 7 to 10, and a small z3 routing model
       returned unknown at a resource limit of 5e7.
     - high
     - The best placement found within a fixed deterministic limit is used,
       with one worker and a fixed seed. Width, bound and gap are written to
       build/place/CELL.json. The build fails only when the model is
       infeasible or nothing is found. The model carries the column-count
       bound. The z3 resource limit is set from a measured case, unknown is a
       failure, and at most 5 placements are tried.
     - tests/test_place.py (placement). tests/test_route.py, including a
       routing case given a resource limit too small to finish, which must
       fail.
   * - 8
     - With library-wide make targets every LIHL fault re-placed and
       re-characterised every cell, about 107 core-minutes per fault.
     - medium
     - Per-cell targets (``make cell CELL=NAME``). A fault's build remakes
       only the patched cell.
     - The per-cell targets exist. No fault is planted yet, so the run time
       of the faults check has not been measured.
   * - 9
     - Nothing checked the strike figures independently. A current amplitude
       of Q over the fall constant alone injects 0.8 Q and still passes every
       row, since the rows are ratios or sit at the 200 fC cap. A reference
       search that is upset at every step returns 0.1 fC, and every pair then
       appears to recover.
     - medium
     - Every search first runs Q = 0, which must recover, and the top charge.
       The reference must be upset at 200 fC or the bench fails. A unit test
       integrates the strike current and compares it with Q. One qref point is
       rerun at 0.9 and 1.1 times qref.
     - Not built yet. The strike bench and its unit tests are a later issue.
   * - 10
     - The first issue held the rule reader, five generator modules, the
       configuration, CI and a DRC-clean DICE. One placement solve took 3 to
       5 minutes and the kit's DRC 55 s per cell, which does not fit in one
       issue. The LIHL and block steps were also too large.
     - medium
     - The first issue takes hg_dly2_1 alone through the generator and
       sign-off. DICE, the LIHL study, LIHL sign-off, the block and the
       datasheets each have their own issue.
     - The first issue took hg_dly2_1 only.
   * - 11
     - The plan said the flow writes pins on datatype 16 and that they must
       be copied to datatype 20. That convention does not hold for the IHP
       flow, which writes pins on 8/2 and text on 8/25.
     - low
     - The sentence was removed from the plan.
     - Not built yet. The routed check of ``signoff run`` comes with the
       block.
   * - 12
     - A SET pulse on a latch input that ends at the closing GATE edge
       measures hold time rather than filtering. The kit latch's hold
       constraint spans -95 to +228 ps.
     - low
     - Pulse placement for the latches is settled in the SET issue, with its
       own review.
     - Not built yet. The SET bench is a release 2 issue.
   * - 13
     - A probe inverter drawn with klayout.db passed LVS, but with tie
       contacts at its own pitch it failed abutment against kit cells (200
       Cnt.f, 37 CntB.a1, 18 CntB.b and 30 Cnt.b violations), because
       contacts of the two cells met across the boundary. Every kit cell has
       one tie contact per site, between x = 0.16 and 0.32 um of the site.
     - medium
     - Tie contacts are placed one per site at the site centre. The position
       is read from the kit's cells into tech/sg13g2_template.toml.
     - The abutment check of ``signoff run`` on hg_dly2_1.

Second review
-------------

Four further cases were filed by reading the plan, and nothing was simulated
for them. Each was checked against the current design with the shortest run
that shows it, or by arithmetic where no run serves. The outcome is one of fixed,
already handled, not built yet, still open or wrong. None of the parts
concerned is built yet, so each case has a pending row keyed ``build:`` and a
rule under `Rules for parts not yet built`_.

The runs for cases 1 and 2 use a schematic DICE latch with storage devices of
0.42 um (NMOS) and 0.84 um (PMOS), transmission gates of 1.5 um and 3.0 um, a
D driver of the kit's inv_2 size and gate inverters of the kit's latch size
(0.84 um PMOS, 0.74 um NMOS). Its figures illustrate the cases and are not
results for a sized hullguard cell. The LIHL was not simulated because its
schematic is not built yet.

Case 1: strike on the internal gate buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both hardened latches buffer GATE internally, and as planned one buffer drives
TG1 and TG2. Let the latch hold a 1 (X0 to X3 at 1, 0, 1, 0) with GATE low and
D at 0. A strike on the inverted gate node (high) or on the gate node (low)
opens both transmission gates at once, and D writes 0 into X0 and X2 together.
That is the pair the storage cannot restore. The strike bench only hits X0 to
X3, so qcrit_min_fC would not see it. In the users' present register each
stock latch has its own gate buffer and the voter masks such a strike.

The run is ``python3 tests/cases/review2_dice/review2_dice.py strike`` at tt,
1.2 V and 25 C, with the strike 2 ns after GATE falls and 1 ns after D changes.
The search is the one planned for the strike bench (Q = 0 first, then 200 fC,
then 10 log steps from 0.1 fC).

.. list-table::
   :header-rows: 1

   * - Gate buffers
     - Struck node
     - Stored 1
     - Stored 0
   * - one shared
     - gate_b1 (inverted gate, high)
     - 43.0 fC
     - 54.6 fC
   * - one shared
     - gate1 (gate, low)
     - 59.2 fC
     - 76.8 fC
   * - one per transmission gate
     - gate_b1
     - recovers at 200 fC
     - recovers at 200 fC
   * - one per transmission gate
     - gate1
     - recovers at 200 fC
     - recovers at 200 fC

The case estimates the open time as charge over restoring current, 100 fC over
0.2 mA, which is 0.5 ns. The arithmetic is right, and the kit-sized PMOS
restores 0.178 mA in the same run. The simulated window is shorter. At 100 fC
the shared inverted gate node stayed below 0.6 V from 4.020 to 4.335 ns
(0.32 ns) and swung to -0.93 V. The strike current decays with its own 100 ps
constant, and the charge beyond what the buffer supplies goes into the node's
junction rather than being replaced by the buffer, so Q/I is an upper bound.
The shorter window is still long enough. This latch writes a 0 with an 87 ps
GATE pulse at tt, and the kit Liberty gives sg13g2_dlhq_1 a GATE minimum pulse
width of 0.080 ns at its smallest slew.

With a buffer per transmission gate a single strike opens one gate only, and D
is forced into X0 alone (or X2 alone) for the open time. That is a single-node
upset held for a few hundred picoseconds, and the DICE restores it. The run
shows recovery at 200 fC and at 1000 fC on gate_b1 for both stored values. The
LIHL recovered from single-node strikes of 200 fC in the schematic trials, and
its own gate-node rows will show whether it also recovers from a forced
node.

Outcome: not built yet. The case is correct, and its 0.5 ns window is an upper
bound on a window that is still several times the write time. Pending row
``build:gate_strike_rows``.

Case 2: skewed corners in the sizing sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizing sweep keeps, among the points that write at the slow corner, the one
with the highest pair charge. That favours storage devices that only just yield
to the transmission gates. Writing is a ratio between NMOS and PMOS devices, so
a skewed corner (slow NMOS with fast PMOS, or the reverse) or device mismatch
can stop a write that passes at ss, and the sweep runs neither.

The kit's cornerMOSlv.lib has the sections mos_sf and mos_fs beside mos_tt,
mos_ss and mos_ff, a ``_mismatch`` variant of each, and mos_tt_stat. The run is
``python3 tests/cases/review2_dice/review2_dice.py write``, which bisects the
least GATE-high width that writes each value, up to 2000 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - Temperature
     - 0 over 1
     - 1 over 0
   * - tt
     - 1.20 V
     - 25 C
     - 87 ps
     - 223 ps
   * - ss
     - 1.08 V
     - 125 C
     - 174 ps
     - 321 ps
   * - ss
     - 1.08 V
     - -40 C
     - 252 ps
     - 835 ps
   * - sf
     - 1.08 V
     - 125 C
     - 165 ps
     - 145 ps
   * - sf
     - 1.08 V
     - -40 C
     - 258 ps
     - 204 ps
   * - fs
     - 1.08 V
     - 125 C
     - 104 ps
     - 299 ps
   * - fs
     - 1.08 V
     - -40 C
     - not measured, a 1 cannot be written
     - no write within 2000 ps

At fs, 1.08 V and -40 C this latch cannot be written with a 1 at all, while at
the planned check corner (ss, 125 C) it writes in 321 ps. The cold ss corner is
also much slower than the hot one. The case is therefore correct, and it
understates the gap, because the planned check misses cold temperature as well
as skew.

Outcome: not built yet. Pending row ``build:skew_write_check``.

Case 3: one latch rank per bit in the stock register
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stock side of the register study is planned as three latches and a
majority gate per bit. If those latches are the bit's only rank, every bit is
transparent while GATE is high and a new input runs through the register in
one phase. Voting plays no part in this, so the testbench leaves it out.

The run is tests/cases/review2_shift/shift_tb.v with the kit's Verilog models,
using the command in its README. The kit models carry zero path delays, so the
testbench adds 0.18 ns after each latch output (the typ Liberty D-to-Q of
sg13g2_dlhq_1 at its smallest slew and load). The one-rank chain of four
sg13g2_dlhq_1 printed bit 3 rising at 45.72 ns, 0.72 ns after GATE rose, and
read 1111 at the end of that phase. The master-slave chain, with a rank on each
GATE phase, read 0001 at the end of the same phase and then 0010, 0100 and
1000 at the ends of the next three.

Outcome: not built yet. The race is real for the one-rank reading of the plan.
The planned shift-and-compare testbench would fail on such a register, so the
error would have shown up in the study rather than in a result. Pending row
``build:study_stock_master_slave``.

Case 4: hg_pdly4_1 shortens high pulses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

As planned, hg_pdly4_1 gives its rising edge the selected delay and keeps the
base delay on its falling edge. For an input high pulse of width W the output
is high for W minus the difference between the two delays. With a base delay
of 0.2 ns and a selected delay of 0.8 ns, a pulse on A from 0 to 1.0 ns gives a
rise on X at 0.8 ns and a fall at 1.2 ns, so 1.0 ns becomes 0.4 ns. A pulse of
0.5 ns would fall at 0.7 ns, before the rise at 0.8 ns, and gives no output.
Every high pulse narrower than the difference (0.6 ns here) is lost. In the
circuit a pulse somewhat wider than that comes out as a runt, because the slow
path has not finished its edge when the fast one arrives. The planned edges
stretch low pulses instead. The plan does not name the polarity it meant to
stretch, and the library's signals are active high, so the case's reading is
taken.

The figures above are arithmetic on the case's own numbers, and nothing was simulated.

Outcome: not built yet. Pending row ``build:hg_pdly4_1_high_width``.

Rules for parts not yet built
-----------------------------

Each part below must follow its rule when it is built.

Hardened latches
~~~~~~~~~~~~~~~~

hg_dice_1, hg_lihl_1 and every latch built from them drive TG1 and TG2 from
two separate gate buffer chains, each starting at the GATE pin, with no
internal node shared between them. Every node of one chain paired with every
node of the other is listed in the cell file as a sensitive pair, so d_min
applies to it, and the gate nodes are labelled in the layout like X0 to X3.
The strike bench adds a row for every internal gate node, with both stored
values and D at the opposite value, and each must meet the 100 fC bar of the
single-node rows. These rows skip the search when 200 fC recovers, so with two
inverters per chain and every gate node recovering they add 16 runs per latch
and corner. The first stages of the two chains are sized so that together
they load GATE no more than the single input inverter of sg13g2_dlhq_1
(2.28 fF in its typical Liberty), and the latch's GATE capacitance is bounded
by that figure.

Sizing sweep
~~~~~~~~~~~~

The sweep states the GATE pulse width that the Liberty files will carry. A
point is accepted only if it writes both values with a GATE-high pulse of 0.8
times that width at ss, sf and fs, at 1.08 V, at both -40 C and 125 C (12 runs
per point). The chosen point is then run 100 times from the matching
``_mismatch`` section at its worst corner, with a fixed ngspice seed, and every
sample must write within the same pulse. After layout the twelve corner points
of the write check run on the extracted latches as gating rows. The mismatch
samples run in the sizing study only.

Register study
~~~~~~~~~~~~~~

Each bit of the stock register has a master rank, transparent while GATE is
low, and a slave rank, transparent while GATE is high. Each rank has three
latches and a majority gate. The master rank uses sg13g2_dllrq_1 and the slave
rank sg13g2_dlhrq_1, so the stock bit has the asynchronous active-low reset of
hg_dffr_lihl_1. The kit's Verilog models of these latches carry zero delays,
so both routed netlists are annotated with SDF from OpenSTA before the
shift-and-compare testbench checks that data moves one bit per cycle.

hg_pdly4_1
~~~~~~~~~~

The falling edge takes the selected delay and the rising edge the base delay,
so a high pulse on A grows by the difference. The code delays are measured on
the falling edge, and the rule that they rise with the code and are at least
one delay unit apart applies there. The select-swap fault is judged on those
rows. The bench adds a row per code for the output high width of a 2 ns input
pulse. The width must match 2 ns plus the code's falling delay minus its rising
delay within 5 %. After the change a low pulse narrower than that difference is
lost, and the datasheet says so, as it says that the code sets the falling
delay only.

Changes to the plan
-------------------

The second review changes the plan as follows:

- Both hardened latches get a separate gate buffer chain for each
  transmission gate, listed gate-node pairs and strike rows on every internal
  gate node.
- The sizing sweep checks the write at ss, sf and fs at 1.08 V, hot and cold,
  with a margin on the GATE pulse width, and with mismatch samples on the
  chosen point. The check is repeated on the extracted latches.
- The stock register of the study is master-slave, with reset latches.
- hg_pdly4_1 swaps its edges, so the falling edge takes the selected delay. Its
  codes are measured on the falling edge and its bench checks the output high
  width.

The first issue's generator departs from the plan's layout section in these
points, which are described in doc/generator.rst:

- The diffusion contact column lies one Metal1 pitch (0.34 um) or more from
  the gate centre, so a gate contact never needs a spacing check against its
  neighbouring strip. A shared gate of L = 0.13 um takes 0.68 um instead of
  0.51 um.
- A third placement solve minimises the summed spread of the signal nets at
  the width and spacing already found.
- Metal2 runs vertically over the contact columns only, so a drain's
  connection between the rows can hop over wires that cross its column.
- The router chooses, for each gate contact and strip end, whether the Metal1
  past the contact extends vertically or horizontally.
- A supply strip leaves its contact on the track nearest the middle of the
  cell out, to free that track for wires.
- A pin must include Metal1 that covers a Metal2 track of the kit's technology
  LEF (x = 0.48 um times k).

These changes are recorded with a design review by one reviewer with no part
in the project.

Review of the changes
~~~~~~~~~~~~~~~~~~~~~

One reviewer with no part in the project read this document,
doc/generator.rst and hullguard/layout, the kit's cornerMOSlv.lib, CDL, Verilog
models, typ Liberty file and technology LEF, and the make_tracks.tcl of the
ihp-sg13g2 platform in OpenROAD-flow-scripts. The probes were two schematic
DICE latches at the sizes of the second review's run, one with two gate chains
and one with a shared chain. The generator's column bound was computed for both
at both contact pitches, and CP-SAT placement was started. Neither placement
finished within about nine minutes and both were stopped, so only the bounds
are results. Nothing was routed, no ngspice run was made and ``signoff run``
was not used. Figures marked "arithmetic" come from rule values and were not
drawn or checked by DRC.

.. list-table::
   :header-rows: 1
   :widths: 3 16 37 7 25 12

   * - #
     - Change
     - Failing case or finding
     - Severity
     - Proposed fix
     - Run
   * - R1
     - Contact column one Metal1 pitch from the gate centre, with two gate
       buffer chains
     - The DICE probe has 17 PMOS and 15 NMOS columns after fingering. At the
       0.68 um pitch the column bound is 12.08 um, that is 26 sites or
       47.17 um2, above the 46.3 um2 goal before any diffusion break. At the
       0.51 um contact pitch it is 20 sites (36.29 um2). With one shared chain
       the bounds are 23 sites (41.73 um2) and 18 sites. The LIHL has more
       devices, so its 77.1 um2 goal is at risk in the same way. Wider
       transmission gates from the fs, -40 C write check (R3) add fingers.
     - high
     - Keep the 0.51 um pitch for L = 0.13 um and filter gate contact places
       against the neighbouring strips and contact columns instead. The strips
       are fixed before routing, and a pair rule against the neighbouring
       contact column's nodes covers wires. Otherwise the area goals must be
       restated before the latches are laid out.
     - Column bound of ``width_bound`` for both probes at both pitches.
       CP-SAT placement started and stopped unfinished.
   * - R2
     - Two gate buffer chains
     - The GATE pin of sg13g2_dlhq_1 drives one inverter of 0.84 um and
       0.74 um and has 2.28 fF in the typ Liberty. Two first stages of that
       size give about 4.6 fF, twice the kit latch (arithmetic), while the
       plan keeps input loads close to the kit latch.
     - medium
     - Size each first stage at about half the latch inverter, so both
       together match one. Give a GATE capacitance bound in the rule, not only
       a datasheet figure.
     - Kit CDL and typ Liberty read, arithmetic.
   * - R3
     - Skewed-corner write check
     - The kit has ``_mismatch`` sections for sf and fs, so the rule can be
       run. The repeat on the extracted latches is not sized. If it includes
       the 100 mismatch samples per value, it adds about 200 runs per latch,
       or 3 to 8 core-minutes at 1 to 2.4 s a run, in every CI run
       (arithmetic).
     - low
     - State that the extracted check runs the 12 corner points only and that
       the mismatch samples run in the sizing study.
     - cornerMOSlv.lib read.
   * - R4
     - Master-slave stock register
     - sg13g2_dllrq_1 and sg13g2_dlhrq_1 exist in the kit, but their Verilog
       models have zero delays in every specify entry. On the routed
       netlist the master closes and the previous slave opens in the same
       simulation step, so the shift-and-compare result depends on event
       order.
     - medium
     - Annotate the routed netlists with SDF written by OpenSTA in the
       testbench, or add the fixed output delay of the second review's
       testbench.
     - Kit Verilog models read.
   * - R5
     - Swapped hg_pdly4_1 edges
     - The code no longer delays the rising (asserting) edge of an active-high
       signal, which the plan gave as one of the two uses of the cell.
     - low
     - The datasheet states that the code sets the falling delay only.
     - None, reading.
   * - R6
     - Third solve on net spread
     - The spread objective and the pair spacing are unchanged by mirroring
       the placement, and a no-good cut excludes one slot and flip assignment
       only. After a router rejection the mirror image is still allowed. Its
       routing problem is the mirrored one and is rejected too, so one of the
       five attempts can be spent on it. Each
       attempt also adds 20 s of deterministic time.
     - medium
     - Add the mirrored assignment to each cut.
     - None, reading of place.py.
   * - R7
     - Vertical Metal2 on contact columns
     - A Metal2 hop between neighbouring tracks 0.34 um apart is
       0.20 um by 0.63 um, which is 0.126 um2, below M2.d (0.144 um2).
       The router has no length rule for Metal2 and no objective, so it may
       return one (arithmetic). Metal2 in a cell also blocks the block
       router's Metal2, which kit cells do not use.
     - medium
     - Forbid a Metal2 segment shorter than two track steps, or draw each one
       with a pad that meets M2.d. Write Metal2 into the LEF OBS and count it in
       the block issue.
     - None, arithmetic on the rule table.
   * - R8
     - Pad extension choice
     - An input pin net made of one gate contact with the horizontal pad and
       one wire to the next column is 0.55 um by 0.16 um, which is 0.088 um2,
       below M1.d (0.09 um2). With the vertical pad it is 0.096 um2
       (arithmetic). The node rules do not check area.
     - medium
     - Require the vertical pad, or a second edge, on a net with a single
       gate contact and no strip, or add an area check of every net's Metal1
       after drawing.
     - None, arithmetic on the drawn shapes of hg_dly2_1's pin A.
   * - R9
     - Supply strip leaves its middle track
     - A supply diffusion with two tracks keeps one contact, which raises
       source resistance slightly. The free track next to the strip end is
       handled by the strip-end rule, which forces the horizontal pad.
     - low
     - none needed
     - None, reading of grid.py and route.py.
   * - R10
     - Pin on a Metal2 track (x = 0.48 um times k)
     - The ihp-sg13g2 platform's make_tracks.tcl sets Metal2 tracks at an
       x pitch of 0.42 um, not the 0.48 um of the technology LEF, so the rule
       does not put a pin on a block track. A pin may also be one 0.16 um
       wire. A Via1 pad is 0.21 um by 0.29 um, and another net's wire on the
       next track 0.34 um away is then 0.155 um from it, below M1.b
       (arithmetic). Nothing keeps that node free.
     - high
     - Take the Metal2 tracks from the platform's make_tracks.tcl, and
       reserve for each pin one node whose neighbours meet the via rule that
       the router already applies to its own vias. Check pin access with
       OpenROAD in the block issue.
     - None, reading of make_tracks.tcl and the technology LEF.

Decisions on the review
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 20 76

   * - #
     - Outcome
     - Action
   * - R1
     - still open, listed
     - The DICE issue returns to the 0.51 um contact pitch with gate contact
       places filtered against the neighbouring strips. Pending row
       ``build:contact_pitch``.
   * - R2
     - taken into the rule
     - Each gate chain's first stage is sized so that the two together load
       GATE no more than the kit latch's one inverter, and the latch rule
       carries a GATE capacitance bound.
   * - R3
     - taken into the rule
     - The extracted latches run the twelve corner points of the write check.
       The mismatch samples run in the sizing study only.
   * - R4
     - taken into the rule
     - The register study annotates both routed netlists with SDF from
       OpenSTA before the shift-and-compare testbench runs.
   * - R5
     - taken into the rule
     - The hg_pdly4_1 datasheet states that the code sets the falling delay
       only.
   * - R6
     - fixed
     - Each rejected placement is cut together with its mirror image
       (hullguard/layout/__main__.py).
   * - R7
     - fixed
     - A Metal2 run shorter than M2.d allows is lengthened at both ends when it
       is drawn (hullguard/layout/draw.py). Metal2 goes to the LEF's OBS.
   * - R8
     - fixed
     - A net with no diffusion strip must use two Metal1 edges or more
       (hullguard/layout/route.py). The `signoff run` after this change found
       an M1.b notch between two nodes of pin A on one gate column, which the
       route did not join. The drawing now joins every two neighbouring nodes
       of one net, and the next run passed drc and abutment.
   * - R9
     - none needed
     -
   * - R10
     - still open, listed
     - Pins follow the Metal2 pitch of the kit's technology LEF. The
       platform's 0.42 um tracks and the via clearance at each pin are checked
       with OpenROAD in the block issue. Pending row ``build:pin_access``.

Review of the changed plan
--------------------------

After hg_dly2_1 landed, the plan took in the rules of the second review and a
generator that must reach a 22-transistor latch. Each transmission gate of a
hardened latch has its own GATE buffer chain, the write is checked at skewed
corners and in mismatch, the stock register of the study is master-slave and
hg_pdly4_1 has its edges swapped. The changed plan went through one more
review by a reviewer with no part in it, against the requirements, the whole
plan and the next four issues. A Yosys run and an ngspice probe supplied the
figures where a number was needed. Each of the five findings below led to a
change of the plan, and their numbers follow on from the first review. The
write times and strike charges of findings 14, 16 and 18 are those of the
stand-in DICE latch of the second review, not of hg_dice_1.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - One stated GATE pulse width cannot serve both the write check and the
       Liberty. For the write check it must cover ss at -40 C, where the
       stand-in writes in 835 ps, so the Liberty would carry 1.04 ns or more.
       ``signoff run`` then expects the latch to fail at 0.7 times that width
       at tt and ss, where it writes within 0.32 ns, and the pulse-width items
       fail. If the Liberty carries the measured width instead, the cold and
       skewed write rows miss it by a factor of about three.
     - high
     - Two widths are kept. The Liberty of each corner carries the width
       measured at that corner. The cell file and the datasheet state a range
       width W that covers ss, sf and fs at 1.08 V, -40 C and 125 C, and the
       write rows require a write within 0.8 W.
     - Nothing covers it yet. W and the write rows come with issue 11 (LIHL
       reconstruction and the sizing study of both latches, with the write
       check at skewed corners), pending row ``build:skew_write_check``. The
       width of each corner's Liberty comes with issue 9 (characteriser,
       Liberty and Verilog for hg_dly2_1 and hg_dice_1). The ``[write]`` table
       of cells/hg_dice_1/hg_dice_1.toml holds a short schematic run of
       ``tools/latch_bench.py write`` at typ and slow and at sf and fs at
       1.08 V, -40 C and 125 C. It is not the range-width study.
   * - 15
     - The new rows broke the run-time budget. A row without a ``corners`` key
       runs at every corner, so adding sf and fs doubles the locked strike
       rows and the fault reruns. A write bench that searches the least width
       in 10 steps for 2 values at 38 points costs about 760 runs per latch.
       Release 1 grew to 210 to 250 core-minutes, more than 100 minutes on 2
       cores.
     - high
     - The write check on the extracted latch is 12 pass or fail runs at
       0.8 W plus a mismatch row of 30 samples. The single-node and gate-node
       strike searches stop at 200 fC. The budget has a line of 40
       core-minutes for the strike, write and spacing benches at four
       corners, 165 core-minutes in all (about 83 minutes on 2 cores, within
       the 120-minute limit of CI). Every issue that adds a bench reports its
       cost.
     - .ci/run prints the wall time and core-minutes of every stage on each
       CI run, and the closing note of each issue gives them. The benches
       that add the rows come later, so their 40 core-minute line has not
       been measured.
   * - 16
     - A mismatch row at the typical corner cannot fail. The latch writes
       there in about 223 ps against 0.8 W of 835 ps or more, so any sizing
       passes. The failure that matters is at fs and -40 C, where a 1 could
       not be written at all.
     - high
     - Mismatch samples run at the worst skewed corner, 100 in the sizing
       study and 30 in a gating row on the extracted latch.
     - Nothing covers it yet. The mismatch samples, the row on the extracted
       latch and the pick of the worst corner come with issue 11, pending row
       ``build:skew_write_check``. The ``[write]`` table of the cell file has
       corner points only and no mismatch samples.
   * - 17
     - Yosys merges identical latches. A stock bit synthesised from three
       master latches, three slave latches and a voter came out as two
       latches and no voter. The shift test still passes, and the study would
       set the library against 64 unhardened latches instead of 192 latches
       and their voters.
     - high
     - The stock register is instantiated structurally from kit cells, kept
       through synthesis and marked dont_touch in OpenROAD. The routed
       netlist is checked for six latches and two voters per bit. An Icarus
       case forces one latch of each rank to the wrong value and must still
       read the right data.
     - Nothing in the repository covers it yet. It comes with the register
       study of release 2, pending row ``build:study_stock_master_slave``.
   * - 18
     - Each gate chain has two nodes, but only the two chain outputs were
       listed as a pair and only X0 to X3 were labelled. gate_b1 could be
       placed next to gate_b2, and one ion there opens both transmission gates
       again. That is the upset of the shared buffer, at 43 to 77 fC. The
       spacing bench would have had no gate node to measure.
     - high
     - Every node of one chain is paired with every node of the other (four
       pairs), and the gate nodes are labelled on Metal1. The two first
       inverters together load GATE no more than sg13g2_dlhq_1 (2.28 fF).
     - cells/hg_dice_1/hg_dice_1.toml lists the six storage pairs and the
       four gate-chain pairs (gate_b1-gate_b2, gate_b1-gate2, gate1-gate_b2
       and gate1-gate2), and labels X0 to X3 and the four gate nodes. The
       schematic cells/hg_dice_1/hg_dice_1.spice has one buffer chain per
       transmission gate. ``tools/latch_bench.py gate hg_dice_1
       sg13g2_dlhq_1`` measures the GATE capacitance of both cells on one
       deck. The ``[delay]`` table of the cell file records 3.217 fF for
       hg_dice_1 (``gate_ff``) and 3.224 fF for sg13g2_dlhq_1
       (``kit_gate_ff``), whose typical Liberty gives 2.28 fF. The placement
       claims the spacing of the gate pairs (``pairs_um`` in
       build/place/hg_dice_1.json). The spacing bench that measures it after
       extraction comes with a later issue, pending row
       ``build:spacing_hg_dice_1``. The gate-node strike rows come with
       issue 10 (strike bench on hg_dice_1 with the kit reference and the
       gate-node strikes), pending row ``build:gate_strike_rows``. The
       Liberty pin capacitance comes with issue 9.

These parts of the changed plan were found sound:

- the swapped edges of hg_pdly4_1
- the sf and fs ``_mismatch`` sections of the kit's cornerMOSlv.lib
- the new ``corner``, ``at`` and ``samples`` keys, which ``signoff validate``
  accepts
- the 0.51 um contact pitch
- the 0.42 um Metal2 pitch of the platform
- a strike on the X0-X3 pair at four corners (tt 11.5 fC, ss 7.4 fC, sf
  8.9 fC, fs 9.0 fC), where ss remains the lowest

A corner with no Liberty file is only noted by the checks of the ``models``
group. That was checked after the review.

Generator for a latch
---------------------

The DICE issue rebuilt the generator so that it could reach a latch, and the
new generator departs from the plan's layout section in these points, which
doc/generator.rst describes:

- Placement gives each device an integer start slot on a 255 nm lattice,
  with one ordering per row, and CP-SAT starts from a constructed placement.
  A third solve minimises net spread with terms for aligned and crowded gate
  lines.
- Routing is proposed by a negotiated-congestion maze router, and z3 checks
  each proposal under assumptions. The z3 model confines each net to the
  columns of its terminals and four lattice steps more on each side, and
  connectivity is enforced by cuts on disconnected pieces instead of ranks.
- Metal2 runs in both directions, with vias anywhere, when Metal1 alone finds
  no route.
- After two compact placements are refused, three spread placements are
  tried, in which every device has its own diffusion.
- The NMOS diffusion is at most 0.85 um wide, because of NW.d to the NWell.

Review of the generator
~~~~~~~~~~~~~~~~~~~~~~~

One reviewer with no part in the project read the plan's Template and Layout
generation sections, this document, doc/generator.rst as drafted, the code of
hullguard/layout, the rule table, the tests and the committed LEF. The
reviewer made one instrumented build of hg_dice_1 through all five attempts,
z3 runs in Metal1 at reach 4 and 60 and in Metal2 at 5e7 and 1.8e8, maze
convergence and structure checks, a check of the area cut, a comparison of
two hash seeds, a test of z3's rlimit counting, a measurement of CP-SAT CPU
per deterministic second, a spread placement without pairs, the kit's NWell
edges, and a notch-fill and metal check on hg_dly2_1. The kit's DRC and LVS,
``signoff run`` and the test suite were not run. Part of the review used
route.py and place.py as they were before later edits of this issue.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11
     - hg_dice_1 does not build. Attempts 1 and 2 (23 and 25 sites) and the
       spread attempts 3 and 4 (41 and 43 sites) found no route, and on
       attempt 5 (45 sites) z3 searching alone in Metal1 returned unknown at
       5e7, after 963 s of one core. The LEF in the working tree came from
       an earlier state of the code.
     - high
     - Keep hg_dice_1 out of the cell list and the sign-off list, and remove
       its LEF, until it builds from an empty build folder.
     - A build of hg_dice_1 in ``make report``, whose record is shown in
       report/generator.md.
   * - R12
     - z3 searching alone in Metal1 needs more resources as the cell widens
       (1.55e6 on 23 sites, 1.50e7 on 41 sites, past 5e7 on 45 sites), so its
       unknown ends the build before Metal2 is tried. It never found a route
       for the latch.
     - high
     - Make the Metal1 pass optional, or check maze proposals in Metal1 as in
       Metal2.
     - The build log of each attempt.
   * - R13
     - The maze never converges on the latch. On 23 sites, 1740 iterations
       left 141 to 186 nodes overused, and on 45 sites 24 runs of 60
       iterations left 17 to 51, with no downward trend. No structural cause
       was found. z3 alone in Metal2 did not decide the compact placement at
       5e7 or 1.8e8. The spread placements are 74.4 to 81.6 um2, 61 to 76 %
       over the area goal.
     - high
     - Treat the router as the defect. Record a spread result as a miss of
       the area goal.
     - A saved compact placement as a test case whose maze must reach a legal
       proposal.
   * - R14
     - The 120 s benchmark cannot be met. One CP-SAT worker spends about 6.6 s
       of CPU per deterministic second here, one placement attempt may spend
       up to 50 deterministic seconds, attempt 1 took 150 s and twenty maze
       negotiations took 125 to 142 s.
     - high
     - Set the limits from the measured ratio and record the total CPU in the
       placement record.
     - A benchmark row on ``place_route_cpu_s``.
   * - R15
     - The five fixed attempts spend 390 s on compact placements that the
       maze cannot route, and attempt 2 repeats the width solve. One z3 limit
       covers all negotiations of a route, so early checks take budget from
       later ones. With a draft that let z3 repair illegal proposals, the
       compact placement ended in unknown after 16 checks.
     - medium
     - Reuse the first solve across attempts, stop once the cause of a
       refusal is known, and give each check its own limit.
     - The attempt log of the build.
   * - R16
     - The area cut ignores the direction of a gate contact's pad. A GATE
       contact with a vertical pad is under M1.d, while the horizontal pad
       meets it, and the cut excluded both.
     - medium
     - Add the other pad direction to the cut.
     - A unit test of the cut.
   * - R17
     - The resource limit of 5e7 was not set from a measured latch. It is the
       figure at which the first router gave up, and the latch runs past it.
     - medium
     - Set it from the latch's measured count with a stated margin once the
       latch routes.
     - A test against the recorded count.
   * - R18
     - Metal2 in both directions blocks the block router. The LEF of the
       earlier spread layout had 55 Metal2 OBS rectangles, 33 of them
       horizontal and up to 7.9 um long, over 39 of the 52 platform Metal2
       tracks of the cell. Kit cells use no Metal2.
     - medium
     - Keep in-cell Metal2 short or vertical and count the tracks it blocks.
     - The block issue with OpenROAD.
   * - R19
     - Every strip keeps one contact, so the 1.12 um and 0.85 um devices of the
       transmission gates and the D driver have one contact per source and
       drain. The effect on delay was not measured.
     - low
     - Keep a second contact on wide devices where the inner track is not
       needed.
     - An extracted delay with one and with two contacts.
   * - R20
     - Later attempts report the compact row bound (16 sites) although
       attempt 1 proved 23, and mix the spread and compact models in one
       record.
     - low
     - Carry the best proven bound across attempts and mark spread
       placements.
     - A unit test of the record.
   * - R21
     - The pending rows ``build:hg_dice_1``, ``goals:hg_dice_1.area_um2`` and
       ``build:contact_pitch`` no longer told the truth, and decisions R7 and
       R8 describe code that the area cuts have replaced.
     - medium
     - Update the rows and the decisions.
     - The pending list that CI prints.

The reviewer found these parts sound: the row-wise placement, which proves
23 sites optimal for hg_dice_1 with all ten pairs at 2.0 um or more (least
2.008 um); identical results under two hash seeds; z3's resource count over
the rounds of one route; the connectivity cuts, which every connected route
satisfies; confinement, which did not change a Metal1 result between reach 4
and 60; the match between z3's feature boxes and the drawing, apart from the
notch fill, with hg_dly2_1 clean in the reviewer's metal checks; a spread
placement without pairs, which falls to 0.68 um on X0-X2, so a dropped d_min
is still caught; the NW.d limit against the NWell at 1.75 um in all 84 kit
cells; and the bounds of the third solve.

Decisions on the generator review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 20 76

   * - #
     - Outcome
     - Action
   * - R11
     - fixed
     - hg_dice_1 was first taken out of the cell list and the sign-off list,
       and a build that finds no route still writes its placement record.
       After the changes under R13 it builds on attempt 5 and is back in both
       lists, with drc, abutment, lvs, pex, lef and original passing in
       ``signoff run``.
   * - R12
     - fixed
     - Each attempt checks maze proposals in Metal1 and then in Metal2, so
       z3 never searches alone in the build (hullguard/layout/__main__.py).
   * - R13
     - partly fixed, listed
     - Four changes together route hg_dice_1 on its 45-site spread placement
       (81.65 um2): a node beside another net's via pays for the via in the
       maze; after the first round the maze rips up only nets with an
       overused node; z3's unsat core weighs ten times one round of overuse
       and reroutes its nets; the third solve of a spread placement holds the
       pairs at d_min only and penalises the most nets across one slot
       boundary. The nodes freed for area cuts now stay free for later
       proposals, which was why z3 refused the same core on every legal
       proposal. Other cost settings, wider placements (up to 55 sites),
       wider confinement and z3 repairing a proposal around its overused
       nodes gave no route in runs of this issue. The compact placements still
       find none, and the saved-placement test was not written, because a
       placement of hg_dice_1 takes about two minutes. Pending rows
       ``build:latch_router`` and ``goals:hg_dice_1.area_um2``.
   * - R14
     - still open, listed
     - ``place_route_cpu_s`` and the CPU of each placement attempt are in the
       placement record and in report/generator.md. The limits were not
       changed. Pending row ``build:latch_generator_time``.
   * - R15
     - partly fixed
     - The draft repair was dropped and the freed nodes are kept across
       negotiations (R13). Reusing the first solve and per-check limits wait
       for a router that routes compact placements, under
       ``build:latch_router``.
   * - R16
     - fixed
     - The area cut offers the other pad direction
       (hullguard/layout/route.py), with a unit test in tests/test_route.py.
   * - R17
     - fixed
     - The limit stays at 5e7. hg_dice_1's route spends 7.5e6 of it, so the
       latch leaves a margin of more than six times (report/generator.md and
       doc/generator.rst).
   * - R18
     - still open, listed
     - hg_dice_1 is built with Metal2 in both directions. The blocked tracks
       are checked with OpenROAD in the block issue, pending row
       ``build:pin_access``.
   * - R19
     - none for now
     - The wide devices of hg_dice_1 keep one contact per source and drain.
       Their effect on delay is left to the characteriser of issue 9.
   * - R20
     - still open
     - The record keeps each attempt's own bound, so hg_dice_1's record
       gives bound 16 and gap 29 for its spread placement, while its compact
       placement proved 23 sites. report/generator.md prints the sites and
       spread flag of every attempt.
   * - R21
     - fixed
     - The pending rows were rewritten. R7 and R8 above stay as the record of
       their time.

Third round: routability in the placement
-----------------------------------------

After the sized hg_dice_1 routed only on a spread placement of 58 sites, the
plan gained routability in the placement, gate straps, Metal2 on its own
pitch, a stronger router, wiring-aware sizing and the paper's own injection.
One reviewer with no part in the change read the requirements, the whole plan
and the change, and worked cases through the kit's rules and the project's
code. The findings and the plan's fixes are those of the plan's review. The
last column says what covers each in the repository after the routable-latch
issue.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 19
     - The area goal cannot be met at the drawn sizing with same-net columns
       alone: with 18 PMOS and 16 NMOS fingers at most 9 columns can hold
       both, which leaves 25 gate columns and 28 sites against 25 sites. The
       sweep's bound counted the PMOS row alone.
     - high
     - The bound is the placer's own, over both rows, with same-net sharing,
       split columns and the pairs.
     - ``column_bound`` in hullguard/layout/place.py, in the placement model
       and in build/place/CELL.json (``column_bound_sites``);
       tests/test_capacity.py gives 25 columns and 28 sites without split
       columns and 25 sites with them. tools/sizing.py reports the same bound
       from its next run; report/sizing.md, of 604380c, still gives the
       PMOS row's. hg_dice_1 is drawn at 36 sites, over the goal, on
       signoff/pending.
   * - 20
     - The CI budget breaks: the sized hg_dice_1 took 1392 to 1788 s of one
       core over five placements.
     - high
     - CI ends within 60 minutes on 2 cores, release 1 is budgeted at 100
       core-minutes, and each latch places and routes within 120 s of one
       core over all attempts.
     - report/generator.md gives the placement and routing CPU of every
       attempt. CI stage times are in the closing note of each issue.
   * - 21
     - A test that wants the exact router to prove the 30-site placement
       unroutable pins the old grid, and a slot count that ignores the pad
       end caps disagrees with the router.
     - medium
     - The old proof is kept as a measurement below. The bound counts slots
       with the router's own rules, and tests hold a placement one over its
       capacity and the routed 58-site placement.
     - tests/test_capacity.py: twelve nets across one cut against 11 slots
       are refused, eleven pass, the 58-site record of the generator of
       27b63c6 (tests/fixtures/hg_dice_1_spread) is accepted, and a capacity
       just inside and just past its peak of 6. tests/test_graph.py shows
       that on the new rows only nodes of one row in neighbouring columns
       conflict, so a pad on the middle row blocks no other row.
   * - 22
     - The wiring-aware sizing loop can cycle between light and heavy
       layouts.
     - medium
     - Each sweep point carries wiring estimated from its own fingers and
       spans, at most two passes, and a difference over 10 % is listed.
     - Nothing yet. It comes with the DICE sizing issue, pending row
       ``build:dice_chosen_point``.
   * - 23
     - The paper's voltage injection was undefined: a source tied to a node
       decides the answer itself.
     - medium
     - The source is switched in only during the pulse, drives towards the
       opposite rail, and sg13g2_dlhq_1 must upset under it.
     - Nothing yet. It comes with the LIHL issue, pending row
       ``build:hg_lihl_1``.
   * - 24
     - A block of the platform's flow stopped in the detailed router's pin
       access with no access point for D of hg_dice_1 (DRT-0073): a Metal1
       bar 0.16 um tall with Metal1 obstruction close above and below.
     - high
     - Every pin offers a legal Via1 landing on a platform Metal2 track, and
       a short OpenROAD run on a row of every cell checks pin access in the
       tests.
     - tools/pin_access.py and tests/test_pin_access.py: every signal pin of
       every committed LEF has an access point at the seven site offsets in
       both orientations of a row, and a 0.16 um bar between obstructions
       fails while a 0.21 um one passes. The generator offers only pin bars
       where the platform's Via1 pad lands at every offset
       (tests/test_graph.py).

Measurements kept from the old grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The session that filed the routable-latch issue ran an exact CP-SAT router on
the old generator's own routing graph and conflicts, with Metal2 on every
column, on attempt 1 of the sized hg_dice_1 (30 sites). It proved that no
route exists (INFEASIBLE in 172 s of one core), and the proof stood with the
pad features, the corner rules or the V1.b via pairs dropped, and in 0.6 s
with Metal1 alone. Allowing gate contacts on every track of the band, or
Metal2 at a spacing that made all seven tracks usable, each turned the proof
into an undecided run. These figures belong to the old grid and are not a
test.

A single-commodity-flow CP-SAT router on the new graph (eight workers, no
objective) decided nothing within 600 s on a 30-site placement of hg_dice_1
with at most 7 nets across a cut, and on the 9-site hg_dly2_1 it proved its
fewest-edges route in 27 s. An exact repair of the maze's last conflicts in
windows of 8 to 27 columns, with the wiring outside kept, was infeasible in
the small windows and undecided in the large ones within 1 deterministic
second. Neither is part of the generator.

Review of the routable-latch change
-----------------------------------

The generator of the routable-latch issue changes the plan's routing fabric:
the routing rows are the platform's Metal2 tracks, each diffusion has one
contact, gate contacts may stand on any row of the band, split columns and
straps join the placement, the placer carries the cut capacity, and the router
is a negotiated-congestion maze with area growth whose proposals z3 checks.
doc/generator.rst describes it. One reviewer with no part in the work read the
plan, the issue, doc/generator.rst, the code and the tests of hullguard/layout
and tools/pin_access.py, and ran generator builds of the cells, the probes and
test cases of its own, ``signoff run`` of drc, abutment, lvs, lef, original,
pex and rebuilt on a copy, the kit's decks on poly and contact probes,
tools/pin_access.py on built and edited LEFs, bus placements routed by the
maze, a schedule forced to refuse, a CP-SAT profile, the full test suite and
an OpenROAD floorplan. A routed block, an exact decision on the bus,
characterisation and the benches were not run. The working tree changed while
the review ran, and the reviewer marked what was only read.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix proposed
     - Covered by
   * - R22
     - GATE of hg_dice_1 had no access point at 10 of the 14 placements of
       tools/pin_access.py (DRT-0073) on the LEF that the code of the time
       wrote. The committed LEF was older and passed. Clearing the Metal2 on
       the rows above the bar made it pass.
     - high
     - Keep a Metal2 lane along the track clear near the bar, and check pin
       access on the LEF that the build writes.
     - Pin access in CI on the committed LEF, which ``rebuilt`` compares with
       the built one, and a case that must fail.
   * - R23
     - The first wider keepout (the bar's row and one row either side) left
       hg_dice_1 with no route on any of its three placements.
     - high
     - Count each pin's keepout in the placement and measure the capacity
       again.
     - A build of hg_dice_1 from an empty build folder, then pin access.
   * - R24
     - ``make test`` failed: a test placed hg_dice_1 with a 0.3 s limit, and
       the constructed hint exceeds the capacity at every one of its 400
       orders, so CP-SAT found nothing in time.
     - high
     - Make the construction honour the capacity, or give no hint over it.
     - The full test suite.
   * - R25
     - The committed LEFs and signoff/pending described an earlier layout.
     - medium
     - Regenerate lef/ from an empty build folder before committing, and keep
       a pending row for the time budget.
     - ``rebuilt`` in ``signoff run``; the pending list.
   * - R26
     - The count of 11 slots overstated the router: on a legal bus of 24
       inverters the maze routed 5 and 7 crossing nets and refused 9 and 11,
       every crossing on Metal2. Gate contacts may stand on 1.26, 2.1 and
       2.52 um, and pins may lie outside a net's span. The capacity tests
       used placements that build_grid refuses, and check_capacity can never
       refuse in the build, since the placer asks for less.
     - medium
     - Count only Metal1 rows that no gate contact can take, use buildable
       placements in the tests, and calibrate on the bus.
     - tests/test_capacity.py on buildable placements.
   * - R27
     - The 120 s budget holds only when the first attempt routes. A refused
       attempt cost 52 to 75 s of maze, and three refused attempts took 297
       to 344 s.
     - medium
     - Stop a negotiation when the overused count stops falling, reuse the
       width solve, and set the counts for a worst case of 120 s.
     - A benchmark with a forced refusal.
   * - R28
     - The cells' Metal2 is a wall for the block router: hg_dice_1 obstructs
       42 of the 42 platform vertical Metal2 tracks over it, hg_dly2_1 11 of
       11, and raising the maze's Metal2 cost a hundredfold still left 7 of
       11 blocked in hg_dly2_1.
     - medium
     - Price Metal2 above Metal1, bound the blocked tracks, and measure the
       cost in a routed block.
     - The routed block.
   * - R29
     - The record wrote ``slots`` twice, so tools/generator_report.py failed
       on every real record while its test, on a written record, passed.
     - medium
     - Rename the key, and test the report on a record that the generator
       writes.
     - tests/test_generator_report.py
   * - R30
     - hg_case_split, placed at its bound with split columns, was refused by
       the maze on every attempt, and no test routed the compact hg_dice_1.
     - medium
     - Route the split case in its test, and route a saved compact
       hg_dice_1.
     - tests/test_route.py
   * - R31
     - The widest devices have one contact a side where kit cells have two or
       three, and the extraction carries no contact resistance (17 to 22 ohm
       each), so no bench sees it. About 1 % of drive by estimate.
     - low
     - A second contact where the row beside is free, or the resistance in
       the write bench.
     - The write rows with and without it.
   * - R32
     - The compact hg_dice_1 still extracts 26.6 fF of wiring (d_int 7.8 fF,
       X2 4.1 fF), against 9.4 fF in sg13g2_dlhq_1, and the router has no
       length term.
     - low
     - A length term in the maze, or a clean-up after z3 accepts.
     - The pex figure per node.
   * - R33
     - The comment on the resource limit gave 7.5e6 where the latch spends
       4.3e6, ``prune`` in maze.py was never called, and the probe rule kept
       an old record when the generator failed before writing one.
     - low
     - Correct the comment, delete ``prune``, and delete the probe's record
       before each run.
     - Reading.

The reviewer found these parts sound: split columns and straps under Gat.b,
Gat.d, Cnt.b, Cnt.e and Cnt.f in the kit's main and maximal decks on
hg_dice_1, the two probes and seven cases of the reviewer's own, among them
straps beside a split column, a long-channel split column and shared contacts
between devices of different widths; the narrow limits of 0.45 and 0.86 um,
which meet Cnt.e and Gat.d at 1.26 and 2.1 um exactly; the author's figures
for hg_dice_1 (36 sites, bound 25, peak 5) and the probes; identical results
on repeat runs and under two hash seeds; the seven site offsets, which a
floorplan of the platform's flow confirms; the bar's geometry for the pad of
Via1_XX; the cumulative constraint against the crossing count; z3's unknown
failing the build and the area cut's escapes.

Decisions on the review of the routable-latch change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 20 76

   * - #
     - Outcome
     - Action
   * - R22
     - fixed
     - OpenROAD's pin access places a via with a Metal2 stub of 0.7 um along
       the track (three wire widths and the extension), and cases written
       for it showed that two clear rows on one side pass and one clear row
       on either side fails (tests/cases/pin_access_lane). Each pin bar is
       now offered with its stub up or down, with the Metal2 within M2.b of
       the via pad and the stub kept clear. tests/test_pin_access.py checks
       every committed LEF at the seven offsets in both orientations, and
       ``rebuilt`` fails when the committed LEF is not the built one.
   * - R23
     - fixed
     - With the one-sided lane, hg_dice_1 routes on its first placement
       again (report/generator.md). Pins are not counted in the placement.
   * - R24
     - partly fixed
     - The test was rewritten on a hand placement of hg_case_strap. The
       construction still ranks orders over the capacity behind those
       within it and gives CP-SAT the best one, which CP-SAT repairs within
       its limit on hg_dice_1 and the probes.
   * - R25
     - fixed
     - lef/, lib/ and verilog/ are rebuilt from an empty build folder before
       the commit, and ``build:latch_generator_time`` stays on
       signoff/pending for the worst case.
   * - R26
     - fixed
     - The slots of a cut are the eight Metal2 rows, since a gate contact may
       take any Metal1 row between the strips. The capacity tests place a
       bus of 24 inverters legally (build_grid accepts it): nine
       nets across one cut are refused and eight pass. The capacity asked of
       the placer stays at 5 from the measurements in doc/generator.rst.
   * - R27
     - partly fixed, listed
     - The maze stops when its fewest overused nodes have not fallen for 100
       rounds, and a maze that does not converge refuses the placement at
       once instead of starting another negotiation. The width solve is not
       reused. Pending row ``build:latch_generator_time``.
   * - R28
     - listed
     - Every Metal2 shape is an obstruction in the LEF and
       report/generator.md counts the platform tracks obstructed. The cost
       is measured in the routed block, pending row ``build:block``.
   * - R29
     - fixed
     - The key is ``cut_slots``, and tests/test_generator_report.py reads a
       record that the generator writes for hg_dly2_1.
   * - R30
     - fixed, with a listed miss
     - tests/test_route.py routes the saved 36-site placement of hg_dice_1
       (tests/cases/hg_dice_1_compact). The split case is routed in its test
       and fails: with four pins in five sites the pins' clearance leaves the
       maze no legal proposal. The test stays as an expected failure.
   * - R31
     - none for now
     - One contact a side keeps the rows 1.26 and 2.52 um free over the
       widest devices, which the routing needs. The write bench does not
       add the contact resistance.
   * - R32
     - listed
     - The wiring is the next issue's: the sizing loads each point with the
       wiring of its layout (pending row ``build:dice_chosen_point``).
   * - R33
     - fixed
     - The comment gives about 4e6, ``prune`` is gone, and the probe rule
       deletes the old record first.

Review of the wiring-aware sizing
---------------------------------

The DICE sizing issue loads every point of the sweep with wiring estimated from
its own layout and calibrated on the drawn cell's extraction, adds the write
energy to the latch bench, and gives the cell file a [sizing] table with the
factors at which its schematic is drawn (doc/source_circuits.rst). One reviewer
with no part in the work read the issue, the diff from e8c8fa6 to 1e7391d's
parent in tools, hullguard, tests, the Makefile and the cell files, and the
first pass's report/sizing.md, and ran the unit tests that start no ngspice run
(98 passed). The second pass of the sweep was running, so the reviewer ran no
simulation, generator or ``signoff`` command, and read the second pass's code
while it ran.

.. list-table::
   :header-rows: 1
   :widths: 4 52 10 34

   * - #
     - Finding
     - Severity
     - Outcome
   * - R34
     - The fit read build/place/CELL.json without asking whether it had
       routed, and a failed build leaves the first placement there beside
       the old extraction.
     - high
     - Fixed: the fit refuses a record whose placement did not route, with
       a test.
   * - R35
     - A placement that fails on the generator's second or third attempt
       raises PlaceError, not RouteError, and stopped the whole sweep.
     - high
     - Fixed in the sweep, which takes the first placement of such a point
       and marks it as having no route (tested with the generator refused).
       It first stopped the second pass at storage 0.5, gate 2.5, driver 2.
       The generator itself still stops there, which no drawn cell meets.
   * - R36
     - A point without a route could be chosen.
     - medium
     - Fixed: among the points within the area goal, those that route come
       first, with tests in both orders.
   * - R37
     - A fit on span alone gives 0 fF to a net whose terminals share a
       column.
     - medium
     - Fixed: an estimate at or below zero on a loaded net stops the sweep.
   * - R38
     - The wall time and core-minutes in the report differ from run to run.
     - low
     - Kept: the report names its run and what it cost.
   * - R39
     - The first pass's report and the W of 302 ps came from code that took
       each point's first placement, not its drawn layout.
     - medium
     - Fixed by the second pass on ca3cea8, whose report and W = 328 ps
       replace them. doc/source_circuits.rst gives both passes.
   * - R40
     - The table of the estimate against the extraction is the fit's own
       residual on the same nets.
     - medium
     - doc/source_circuits.rst sets the first pass's estimate of the chosen
       point (34.6 fF) beside the extraction of the cell drawn at it
       (39.8 fF), with X2 at 4.31 fF against 8.67 fF.
   * - R41
     - hg_lihl_1's cell file cited report/sizing.md for a W that the current
       report does not hold, and report/sizing_points.md outlived its
       target.
     - low
     - Fixed: the cell file names the run of 604380c, and
       report/sizing_points.md is deleted.
   * - R42
     - The message of e2f345f says the energy step can be set, but only the
       deck takes it.
     - low
     - Kept: the test of a second run at half the step uses the deck.
   * - R43
     - No test just past the 1 % leakage share of the write energy.
     - low
     - Fixed: steps of 480 nA (inside) and 500 nA (past).
   * - R44
     - No test just past the 95 % share of the best pair charge.
     - low
     - Fixed: 28.4 against 30 fC in both orders.
   * - R45
     - The fallback fits were only checked for signs.
     - low
     - Fixed: terminals alone (30/68 fF) and span alone (28.5/26 fF/um)
       against hand figures.
   * - R46
     - The span was tested in one orientation only.
     - low
     - Fixed: the flipped device gives 7 steps where the other gives 5.
   * - R47
     - The unrouted fallback and a missing loaded net were untested.
     - low
     - Fixed: both have tests.
   * - R48
     - A capacitor line without a value and a netlist without capacitors
       were untested.
     - low
     - Fixed: both must fail and do.

The reviewer worked out from the bisection grid a slowest write of 241.59 ps
for the first pass's choice, so that W = 302 ps is rounded up correctly, and found the wiring reader, the span, the current pulse, the area
and W limits and the drawn-factor checks as the issue asks.

Review of the LIHL issue
------------------------

The LIHL issue adds the strike and write benches of hg_lihl_1, the guarantee rows, the paper's voltage injection and the planted faults, and teaches the generator to tie a supply terminal in the other row to its own rail. The generator still does not route hg_lihl_1, so its rows are judged on its schematic (doc/generator.rst, doc/strikes.rst). One reviewer with no part in the work read the issue, the plan, the diff from 59c9c27 and every new file, and ran the unit tests of the changed parts (155, then 156 after the tree changed, all passed), the injection tool on all three latches (46 runs) and its own pair searches on the schematic with MP3 removed. It ran no ``signoff`` command, and read the report of the ``signoff run`` that was made on the working tree.

.. list-table::
   :header-rows: 1
   :widths: 4 52 10 34

   * - #
     - Finding
     - Severity
     - Outcome
   * - R49
     - The MP3 entry on the X1-X3 row storing 0 was caught by 0.035 %
       (18.32 fC against a min of 18.33 fC at slow), inside the 0.75 % step
       of the search, and the X0-X2 row storing 0 does not catch the fault.
     - high
     - The MP3 entries wait for the guarantee rows of hg_lihl_1 (R50). Their
       effect is in the table below, and the rows they name must leave more
       margin than the search's step.
   * - R50
     - The rows of hg_lihl_1 came from its schematic before its sizing with
       wiring, and a row may never be lowered.
     - high
     - Fixed: hg_lihl_1 has no guarantee rows until that sizing
       (build:lihl_guarantee_rows). hg_dice_1 keeps its rows, since its
       sizing ran the two passes that the plan allows.
   * - R51
     - No committed run showed the injection with the diode.
     - medium
     - Fixed: ``make report-strikes`` writes it into report/strikes.md.
   * - R52
     - The diode is a change to the plan's coupling, made after the plain
       switch upset nothing, and the report did not say so or answer whether
       the injection accounts for the LIHL's pair upsets.
     - medium
     - Fixed: recorded here and in doc/strikes.rst, and the report section
       lists the cases that upset and says that the plain switch upset no
       latch.
   * - R53
     - report/strikes.md said every figure came from an extracted netlist.
     - medium
     - Fixed: ``--schematic hg_lihl_1`` names the schematic.
   * - R54
     - The guarantee file named no traceable run.
     - low
     - Fixed: ``make guarantee`` wrote it on a commit.
   * - R55
     - The coupling fault leaves x1_c2 floating, and its catch at sf rests
       on the new 0 fC result of a latch that does not hold.
     - low
     - Documented in doc/strikes.rst. The catch at typ (about 2 fC) is a
       fall of the critical charge itself.
   * - R56
     - The key of the shared reference left out the model files, the
       .spiceinit, the deck options and the simulator's version.
     - low
     - Fixed, with a test that a changed model file two includes deep
       searches again.
   * - R57
     - The tie of a supply terminal was never drawn or traced.
     - low
     - Fixed: a test draws hg_case_tie and traces its metal from both rails,
       and it fails under the old rail rule. The maze leaves 2 nodes overused
       at the least width of 5 sites, so the test places it 4 sites wider.
   * - R58
     - Stale comments in the Makefile and the cell file, and no guarantee
       test at an equal value, 0.01 fC under, or 0 fC.
     - low
     - Fixed.

The diode. The plan couples the source through a switch closed from the start of the rise to the end of the fall, or through a stated series resistance. Under that coupling the source also pulls the node back to its stored level during the fall, and no latch upset, sg13g2_dlhq_1 included, with the switch alone or with 1 to 100 kohm in series. The plan asks that the kit latch upsets, so a diode after the switch now lets the source pull the node only towards the opposite rail. The reviewer accepted it, since a strike's current also flows one way. Under it sg13g2_dlhq_1 upsets on qint, and both hardened latches recover on every single node and upset on the four neighbouring pairs of the elements that latch, the same pairs whose charges lie near qref, so the paper's injection does not account for the difference from its Table 1.

Effect of MP3 removed on the schematic pair charges of hg_lihl_1, from the fault run of ``signoff run`` on the working tree before the rows were withdrawn, against the rows that the schematic's charges would give:

=========  ======  ==============  ==============  ===============  ===========
pair       stored  honest, slow    MP3 removed,    row min (fC)     caught
                   (fC)            least (fC)
=========  ======  ==============  ==============  ===============  ===========
X0-X2      1       28.60           23.76 (slow)    27.17            yes, 12.6 %
X0-X2      0       29.03           27.97 (slow)    27.58            no
X1-X3      0       19.30           18.32 (slow)    18.33            by 0.035 %
X1-X3      1       18.88           17.66 (slow)    17.93            yes, 1.5 %
=========  ======  ==============  ==============  ===============  ===========

The other pairs fall by at most 5.1 % (X0-X3 storing 1), and every single node still recovers at 200 fC.
