# hullguard

hullguard is a library of upset-hardened latches, delay cells and hold-fix cells for the IHP SG13G2 process. The cells share the row template of sg13g2_stdcell, so they abut the kit's cells and place in the same rows. Every layout is generated from its schematic: transistors are placed with OR-Tools CP-SAT within the routing capacity of every cut, the wiring is proposed by a negotiated-congestion maze router on the platform's Metal2 rows and checked with z3, and the cell is drawn with klayout.db.

## Use

    make test     # unit tests
    make          # every cell and view, then the sign-off run

Both commands create the virtual environment in .venv with the pinned Python packages on first use. `make cell CELL=hg_dly2_1` places, routes, draws and extracts one cell. `make views` extracts every cell, characterises it at the typical and slow corners into build/lib and writes its Verilog view (doc/characterisation.rst).

## Tools

The kit is found through PDK_ROOT (default /opt/pdk), and every simulation runs with PDK=ihp-sg13g2. The platform of OpenROAD-flow-scripts is found through FLOW_HOME (default /opt/orfs/flow). The build needs Python 3.11, ngspice, Magic, netgen, KLayout, Icarus Verilog and OpenROAD, and the sign-off command `signoff`, which runs the kit's DRC and LVS, the abutment, LEF and model checks and the project's benches. Its last line is the verdict. Only a last line of SIGNOFF PASS means that the library is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason.

## Cells

| cell | function | sites | area (um2) | nearest kit cell |
|---|---|---|---|---|
| hg_dly2_1 | delay buffer, two delay units | 9 | 16.33 | sg13g2_dlygate4sd3_1 (16.33 um2) |
| hg_dice_1 | positive latch, DICE storage | 37 | 67.13 | sg13g2_dlhq_1 (30.84 um2) |

The sites and area are those of `make` (build/place/CELL.json and the `signoff run` figure CELL.area_um2). The other cells of the plan are listed in signoff/pending until they are built. cells/hg_lihl_1 holds the schematic of the loop interlocked latch (doc/source_circuits.rst). The generator places it but does not route it yet (doc/generator.rst), so `make` leaves it out and `signoff run` judges its strike, write and guarantee rows on its schematic. Both latches carry the widths of the sizing sweep (doc/source_circuits.rst), hg_dice_1 those of the sweep with the wiring of its layout and hg_lihl_1 those of an earlier sweep without wiring. hg_dice_1 is over its area goal of 46.3 um2, because the placer keeps at most 5 nets across any cut for the router to converge (doc/generator.rst). `make report` writes report/generator.md, the generator's figures for the cells and the DICE probes in tests/fixtures/dice22 and tests/fixtures/dice_gate3 (gate 3, the choice of a sweep without wiring), and report/characterisation.md, the cells' timing, energy and leakage beside the kit's cells and the characteriser's runs and core-minutes. `make report-strikes` runs the strike benches of both latches through `signoff sim`, the LIHL paper's voltage injection (`tools/injection.py`) and the guarantee table, and writes report/strikes.md (doc/strikes.rst). `make guarantee` writes the guarantee rows of both latches into signoff/hullguard.guarantee.toml from the records of that run, and refuses to lower a row. Each of the three can be written alone with `make report-generator`, `make report-char` or `make report-strikes`. `make report-sizing` runs the sizing sweep of hg_dice_1 with the wiring of its drawn and extracted layout and writes report/sizing.md (its run on ca3cea8 took 27.7 minutes and 196 core-minutes on 8 cores). The write bench that `signoff run` starts for each latch checks that the extracted latch writes with a GATE pulse of 0.8 times its range width W at the skewed corners (doc/write.rst). `python tools/pin_access.py --lef lef/CELL.lef ...` places every given cell beside kit cells at every offset against the platform's Metal2 tracks and runs OpenROAD's pin access, and `make test` runs it on every committed LEF.

## Layout

| path | contents |
|---|---|
| cells/CELL/ | schematic, cell file and Verilog behaviour |
| tech/ | the kit reader and the rule table it generates |
| hullguard/layout/ | schematic reading, placement, routing, drawing and LEF |
| hullguard/char/ | characterisation of the extracted cells and the Liberty writer |
| hullguard/strike.py | the strike bench that `signoff run` starts for each latch |
| hullguard/write.py | the write bench that `signoff run` starts for each latch |
| tools/ | schematic benches against the kit's cells, the Verilog writer, the pin access check and the reports |
| lef/, lib/, verilog/ | committed views, rebuilt and compared by `signoff run` |
| signoff/ | sign-off configuration, the locked limits, the guarantee rows and the pending list |
| doc/, report/ | documents and short results of the latest run |
| tests/ | unit tests, cases/, fixtures/ and the patches of the planted faults in faults/ |
