Run `K=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog; iverilog -g2012 -o /tmp/shift_tb.vvp $K/sg13g2_udp.v $K/sg13g2_stdcell.v tests/cases/review2_shift/shift_tb.v && vvp -n /tmp/shift_tb.vvp` from the repository root (iverilog prints "sorry: ifnone" lines for the kit's specify blocks, which do not affect the result). It shows that four sg13g2_dlhq_1 latches on one GATE phase pass a new input to bit 3 within one GATE-high phase, while the master-slave chain moves it one bit per cycle.
