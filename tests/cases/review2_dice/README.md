Run `python3 tests/cases/review2_dice/review2_dice.py strike` or `python3 tests/cases/review2_dice/review2_dice.py write` from the repository root (ngspice, one thread, decks written to build/review2_dice). The deck is a schematic DICE latch with storage devices of 0.42 um (NMOS) and 0.84 um (PMOS), transmission gates of 1.5 um and 3.0 um and gate inverters of the kit's size, so its figures are not those of a sized hullguard cell. `strike` searches the critical charge of the internal gate nodes at tt, 1.2 V and 25 C, once with one gate buffer shared by both transmission gates and once with a buffer for each. `write` finds the least GATE-high width that writes each value at tt and at ss, sf and fs at 1.08 V, hot and cold.
