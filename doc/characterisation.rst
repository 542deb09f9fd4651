Characterisation
================

The Liberty views are measured by ``python -m hullguard.char CELL ... --corner typ --corner slow``, which the Makefile runs for every cell of the library at both corners in one process. Each cell is simulated as ``signoff extract`` wrote it (build/extracted/CELL.spice), with its pins and function from the cell file (cells/CELL/CELL.toml) and its area from the rebuilt LEF (build/lef/CELL.lef). The results of each cell and corner are kept in build/char/CELL/CORNER.json, and the two libraries are written with liberty-parser to build/lib/hullguard_typ_1p20V_25C.lib and build/lib/hullguard_slow_1p08V_125C.lib. lib/ holds the committed copies, which ``signoff run`` compares with the rebuilt ones and re-simulates at both corners. The configuration also has the corners sf and fs (1.08 V, 125 C) for the strike and write benches, which are not characterised.

=======  =======  ======  ===========  ===========================
corner   process  VDD     temperature  library
=======  =======  ======  ===========  ===========================
typ      tt       1.20 V  25 C         hullguard_typ_1p20V_25C
slow     ss       1.08 V  125 C        hullguard_slow_1p08V_125C
=======  =======  ======  ===========  ===========================

The slow library does not bound the GATE width below 125 C. hg_dice_1 writes slowest at -40 C, where a 1 needs 291.8 ps of GATE high at ss, 1.08 V against the 221.9 ps of the slow library, so GATE pulses below 125 C must be at least the range width W of the cell file (Write bench).

The corners are read from signoff/hullguard.limits.toml. Each deck loads the ``mos_tt`` or ``mos_ss`` section of the kit's cornerMOSlv.lib.

Simulation
----------

Every ngspice run has its own folder under build/char/CELL/CORNER/, which holds the deck, the log, the waveforms (wave.txt), the CPU time of the run and, for a search, what it tried. The kit's .spiceinit is copied into the folder with ``set num_threads=1`` added, and PDK is set to ihp-sg13g2 for the run. The transient options are those of the sign-off decks (Gear integration, reltol 1e-3), and the largest time step is a fortieth of the input ramp, within 10 to 100 ps, for the timing runs and 50 ps for the constraint runs. At most ``--jobs`` runs (the Makefile gives ``nproc``) go at once.

Inputs are straight ramps whose 20 to 80 % time is the table's transition, so the whole ramp is 1/0.6 of it. Delays are taken between 50 % points and slews between 20 and 80 %, with linear interpolation between the time points that ngspice writes. An output that does not cross a level inside its window, or has not come within 1 % of its rail by the end of the window, stops the run with an error. The window after an edge is the ramp and 2 ns, plus 20 ns for each pF of load.

Units and grids are those of sg13g2_stdcell: ns, pF, pJ for internal energy and pW for leakage. Delay, slew and energy tables have the input transitions 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns and the loads 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18 and 0.3 pF. Constraint tables have the transitions 0.0186, 0.51636, 1.263 and 2.5074 ns for both pins, and the width table has them for GATE.

Runs
----

==================  =====================================================================  ==========================
run                 stimulus                                                               result
==================  =====================================================================  ==========================
leakage             every input state in turn for 3 ns, the last ns averaged               leakage of each state
arc (buffer, D-Q)   the input rises and then falls at one grid point, GATE held high       delay, slew and energy of both output edges, input capacitance
GATE-Q              D changed with GATE low, then GATE rises, once for each value          delay, slew and energy of both output edges
pins (latch)        D and GATE moved one at a time without moving Q, at each transition    passive energy of D and GATE per state, their capacitance
constraint          four cycles, for setup and hold of both D edges                        one step of four searches
width               two cycles, writing 1 and 0 with a GATE pulse                          one step of two searches
==================  =====================================================================  ==========================

The leakage run tightens the absolute current tolerance to 1 fA, because a cell's leakage is a few hundred pA at the typical corner. A deck line that ngspice warns about or rejects fails the run, since ngspice leaves such an element out and goes on.

A timing arc whose input has other inputs beside it (a side state) is run in every state in which that input moves the output, and each grid point and edge takes the slowest state's delay with its slew and energy. The buffer and the latch have no side states. An arc that is not unate is refused.

Energy is the supply's energy over the edge's window, less the leakage of the states before and after it (from the leakage run) and, for a rising output, the charge that the load takes over the window times VDD. At both ends of the window the supply must be back at leakage, to within 1 % of the edge's energy over 1 ns, so that no part of another edge is counted and none of this one is lost. Pin capacitance is the charge that the input source gives over its edge divided by VDD, from the run at 0.0966 ns, with GATE low for D.

Constraints
-----------

Each cycle of a constraint run first writes the old value through a GATE pulse of 2 ns. For setup, D moves to the new value a time S before GATE falls (50 % points), and the cycle passes when Q is within 10 % of the new value 2 ns after the later of the two edges has ended. For hold, D moves a time H after GATE falls, and the cycle passes when Q still holds the old value. For the width, D moves while GATE is low and GATE then rises for W between its 50 % points, and the cycle passes when Q holds the new value. A pulse shorter than its ramps never reaches the rail, and is drawn so. Large values pass in all three, and the value written is the least passing value found. The Liberty width is the greater of the two values' widths.

The first point of each table has no neighbour. It is found from a guess by steps that double until the result changes, followed by bisection, 10 runs in all. The two points next to it are found in the same way from its value, because one neighbour shows no trend, and a bracket guessed from it left the next points of the row too far off for 4 runs. Every other point starts from a bracket taken from its neighbours, which are extrapolated along the first row or column, or combined as a bilinear guess inside the table. The bracket is at least 50 ps wide. Its ends are tried first, it moves outward with doubling steps while an end gives the wrong result, and bisection uses what is left of 4 runs. A search that finds no change within its runs stops the characterisation with an error. The four searches of a grid point (setup and hold, D rising and falling) share each run, and the points of one anti-diagonal of the table run in parallel.

Note that setup and hold are measured on the same kind of cycle, with the stored value as the only criterion, so the setup of an edge is close to minus its hold and the window between them is the resolution of the search. The D-Q arcs hold for D that arrives well before the setup. D that arrives at the setup is stored but reaches Q much later than the arc gives, so a path that borrows time through the latch must keep its own margin ahead of the setup. The arcs check of ``signoff run`` simulates each constraint 5 % on the safe side, where the cell must work, and 30 % short of it, where it must fail.

Verilog
-------

verilog/CELL.v is written by ``tools/verilog.py`` from the behaviour in cells/CELL/CELL.v.in and the typical Liberty. Its specify block takes delays at an input transition of 0.0966 ns and a load of 0.0234 pF, and setup, hold and width at transitions of 0.0186 ns. The first two lines of the file say so. A timing check that fails sets the latch's stored value to x.

Cost
----

The runs and core-minutes of each cell and corner are printed by the characteriser and kept in build/char/CELL/CORNER.json. report/characterisation.md, written by ``make report-char`` (part of ``make report``), gives them beside the comparison with the kit's cells.
