# Trickle diode width

Halving the trickle reference with a second 0.15/160 um unit in series and a 1 um trickle diode moved ntrickle by 3 mV at typical, so the replica current fell by 9 % and vbr by 2.7 %. The narrow-width effect gives the 1 um diode a different current density from the former 2 um one. A 0.9 um diode puts ntrickle and vbr back within 0.01 % at typical.
