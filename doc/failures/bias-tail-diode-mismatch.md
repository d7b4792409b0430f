# Mismatch of the tail diode and its copy

The input tail copies its diode 40 to 1, and each folded branch carries the small difference between a sink and half the tail, so the tail's mismatch reaches the branches about ten times enlarged at fast (0.54 uA a branch against 10.5 uA of tail). With the diode a single 0.95/2 um unit and its copy two 0.4/16 um units in series, mismatch in the diode alone spread each branch by 15.6 % per sigma and in the copy alone by 7.3 %, and with every device drawn each branch spread by 19 % (operating point of the loop bench's circuit at the seeds of signoff's 30 samples at fast, schematic). The least enabled phase margin over the same 30 samples was 46.6 deg (`signoff sim bench/blocks.toml loop_mismatch --corner fast` on the former schematic).

The diode is now sixteen 0.95/2 um units, four in series and four such strings in parallel, and the copy eight 0.4/16 um units, four in series and two strings in parallel. Both keep the unit length of the device they mirror, so the tail ratio holds at every corner. The tail's own devices now spread the tail current by 0.75 % per sigma (diode 0.54 %, copy 0.47 %, tail 0.36 %) and each branch by 7.9 % with every device drawn. Over the same samples the least margin is 48.7 deg enabled and 81.7 deg in power-down (`loop_mismatch` block bench at fast, schematic).

The nominal tail current moved by +0.6, +0.3, +1.4 and -0.8 % at typical, slow, slow_cold and fast (the same operating point without mismatch), and every operating point converged without the transient op. In power-down the diode runs in weak inversion, where the series units give about 4 % more tail current than the single unit, and the power-down margin at slow_cold fell from 49.0 to 48.4 deg (loop bench, extracted core). The enabled margin at fast rose from 47.2 to 48.1 deg.
