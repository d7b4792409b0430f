# Reset in the shift gate's latch enable

The first run of the flow ended with a hold slack of -10.1 ns (its finish report, 40 % core utilization) at a NAND gate in the shift clock's path. Synthesis maps every latch that has a reset to a plain latch (sg13g2_dlhq_1) and folds rst_n into its enable and data, so the shift gate's latch is opened by NAND(clk, rst_n). The timer inferred a clock gating check there and held rst_n, which had clk's input delays, stable while clk was high. rst_n is asynchronous and is released with clk held, so the SDC now excludes it with that reason, and the check is gone.
