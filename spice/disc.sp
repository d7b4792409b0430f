.subckt disc in vth ibias pdd itrim out vdda vssa vddd vssd

* bias master and mirrors, 0.5 um fingers so that ratios follow finger counts
xmb ibias ibias foot vssa sg13_lv_nmos w=2.5u l=4u ng=5 $ 0.5 uA master, 0.1 uA a finger
xmt tail ibias foot vssa sg13_lv_nmos w=5u l=4u ng=10 $ 1.0 uA tail
xmr pbias ibias foot vssa sg13_lv_nmos w=0.5u l=4u $ 0.1 uA into the pmos reference
xpr pbias pbias vdda vdda sg13_lv_pmos w=0.5u l=4u $ long for matching of the trim offset source

* gain stage
xm1 mir in tail vssa sg13_lv_nmos w=4u l=1u ng=2 $ 8 um2 against offset, near weak inversion for gm
xm2 sum vth tail vssa sg13_lv_nmos w=4u l=1u ng=2 $ matched to xm1
xm3 mir mir vdda vdda sg13_lv_pmos w=2u l=1u $ wide enough to leave xm1 its drain headroom at 1.08 V
xm4 sum mir vdda vdda sg13_lv_pmos w=2u l=1u $ matched to xm3

* trim current, disconnected in power-down
xen sum pdb itrim vssa sg13_lv_nmos w=1u l=0.13u $ passes the full dac current with vdda on its gate
xpf sum pbias vdda vdda sg13_lv_pmos w=1u l=4u ng=2 $ 0.24 uA, cancels the dac at mid-code

* current comparator
xm5 cmp sum vdda vdda sg13_lv_pmos w=0.5u l=0.13u $ small gate on the summing node
xm5l cmp ibias foot vssa sg13_lv_nmos w=1u l=4u ng=2 $ 0.2 uA load
xmf tail cmp sum vdda sg13_lv_pmos w=4u l=0.13u ng=2 $ clamp, wide for a low vsg, keeps xm5l saturated at 1.08 V and 0 C

* second stage
xm6 outb cmp vdda vdda sg13_lv_pmos w=0.5u l=0.13u $ minimum, switch only
xm6l outb ibias foot vssa sg13_lv_nmos w=1u l=4u ng=2 $ 0.2 uA sets the falling edge of outb

* output gate, blanked until ready
xop1 orail readyb vddd vddd sg13_lv_pmos w=2u l=0.13u $ wide so that the stack trips high on outb
xop2 out outb orail vddd sg13_lv_pmos w=2u l=0.13u $ same
xon1 out outb vssd vssd sg13_lv_nmos w=0.3u l=0.13u $ weak pull-down raises the trip level
xon2 out readyb vssd vssd sg13_lv_nmos w=0.3u l=0.13u $ same

* wake blanking
xrc ready pbias vdda vdda sg13_lv_pmos w=0.5u l=8u $ about 50 nA, ready crosses mid-supply about 1 us after wake
xcr ready vssa cap_cmim w=5.8u l=5.8u $ 50 fF
xrp readyb ready vddd vddd sg13_lv_pmos w=0.3u l=0.5u $ long to limit crowbar on the slow ramp
xrn readyb ready vssd vssd sg13_lv_nmos w=0.3u l=0.5u $ same

* hysteresis
xmh hyst ibias foot vssa sg13_lv_nmos w=0.5u l=16u $ about 30 nA, 2 mV of hysteresis
* the switch is driven from outb and not from out. A loop closed through the blanking gate
* latched during gmin and source stepping, and the operating point failed at 0 C.
xmhs hyst outb sum vdda sg13_lv_pmos w=0.3u l=0.13u $ minimum, switch only

* power-down
xpdp pdb pdd vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter
xpdn pdb pdd vssa vssa sg13_lv_nmos w=0.3u l=0.13u $ same
xpd1 ibias pdd vssa vssa sg13_lv_nmos w=0.3u l=0.13u $ minimum length, low leakage
xpd6 foot pdb vssa vssa sg13_lv_nmos w=2u l=0.13u $ footer, 2 uA at a few mV
xpd2 pbias pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ minimum
xpd3 sum pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ minimum
xpd4 cmp pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ minimum
xpd5 outb pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ minimum
xpd7 ready pdd vssa vssa sg13_lv_nmos w=0.3u l=0.13u $ minimum

* estimated wire loads
cw_tail tail vssa 1f $ estimate
cw_mir mir vssa 1f $ estimate
cw_sum sum vssa 2f $ estimate, five drains meet here
cw_cmp cmp vssa 1f $ estimate
cw_outb outb vssa 1f $ estimate
cw_hyst hyst vssa 0.5f $ estimate
cw_pbias pbias vssa 1f $ estimate
cw_pdb pdb vssa 1f $ estimate
cw_orail orail vssd 0.5f $ estimate
cw_out out vssd 1f $ estimate
cw_readyb readyb vssd 1f $ estimate
.ends disc
