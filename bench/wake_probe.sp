preamplifier filter state at the end of power-down and after wake, against the enabled operating point
.include ../spice/channel.sp
.include ../spice/csa.sp
.include ../spice/bias.sp
.include ../spice/disc.sp
.include ../spice/trimdac.sp
.include ../spice/testcap.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include fixtures/periphery.sp
.include fixtures/supplies.sp
.include fixtures/analog.sp
.include fixtures/idle.sp

* 20 us enabled, 1 ms in power-down, then 60 us enabled without photons
* with steady = 1 the run starts from the power-down operating point and pd falls at 5 us
.param steady = 0
vpd_src pd_source 0 pwl(0 {steady*vddd} 5u {steady*vddd} 5.001u 0 20u 0 20.001u {(1-steady)*vddd}
+ 1.02m {(1-steady)*vddd} 1.020001m 0)

* breakpoints every 5 ns across each change of pd
vbound_steady bound_steady 0 pulse(0 1m 4.99u 5n 5n 5n 20n 50)
rbound_steady bound_steady 0 1k
vbound_sleep bound_sleep 0 pulse(0 1m 19.99u 5n 5n 5n 20n 50)
rbound_sleep bound_sleep 0 1k
vbound_wake bound_wake 0 pulse(0 1m 1.01999m 5n 5n 5n 20n 50)
rbound_wake bound_wake 0 1k

.options method=gear
.control
set wr_singlescale
set wr_vecnames
op
let enabled_hold = v(xchan.xcsa.hold)
set enabled_hold = "$&enabled_hold"
let enabled_in = v(in)
set enabled_in = "$&enabled_in"
let enabled_out = v(xchan.out)
set enabled_out = "$&enabled_out"
let enabled_diode = v(xchan.xcsa.diode)
set enabled_diode = "$&enabled_diode"
wrdata probe_enabled.txt v(xchan.out)

* xsettle works below threshold at every corner, so the filter's closing is read from its conductance
* against that of the enabled operating point
let enabled_switch = @n.xchan.xcsa.xsettle.nsg13_lv_pmos[gds]
set enabled_switch = "$&enabled_switch"

save v(xchan.out) v(in) v(xchan.xcsa.hold) v(xchan.xcsa.diode) @n.xchan.xcsa.xsettle.nsg13_lv_pmos[gds]
tran 1n 1.08m 0 20n
let switch = @n.xchan.xcsa.xsettle.nsg13_lv_pmos[gds] / $enabled_switch
wrdata probe_1ms.txt v(xchan.out) switch

* offsets in mV at the end of power-down and 5 and 20 us after wake
meas tran hold_asleep find v(xchan.xcsa.hold) at=1.0199e-3
meas tran in_asleep find v(in) at=1.0199e-3
meas tran out_asleep find v(xchan.out) at=1.0199e-3
meas tran diode_asleep find v(xchan.xcsa.diode) at=1.0199e-3
let hold_asleep_mv = (hold_asleep - $enabled_hold)*1e3
echo "hold_asleep_mv = $&hold_asleep_mv"
let in_asleep_mv = (in_asleep - $enabled_in)*1e3
echo "in_asleep_mv = $&in_asleep_mv"
let out_asleep_mv = (out_asleep - $enabled_out)*1e3
echo "out_asleep_mv = $&out_asleep_mv"
let diode_asleep_mv = (diode_asleep - $enabled_diode)*1e3
echo "diode_asleep_mv = $&diode_asleep_mv"

meas tran hold_wake5 find v(xchan.xcsa.hold) at=1.025e-3
meas tran in_wake5 find v(in) at=1.025e-3
meas tran out_wake5 find v(xchan.out) at=1.025e-3
meas tran diode_wake5 find v(xchan.xcsa.diode) at=1.025e-3
let hold_wake5_mv = (hold_wake5 - $enabled_hold)*1e3
echo "hold_wake5_mv = $&hold_wake5_mv"
let in_wake5_mv = (in_wake5 - $enabled_in)*1e3
echo "in_wake5_mv = $&in_wake5_mv"
let out_wake5_mv = (out_wake5 - $enabled_out)*1e3
echo "out_wake5_mv = $&out_wake5_mv"
let diode_wake5_mv = (diode_wake5 - $enabled_diode)*1e3
echo "diode_wake5_mv = $&diode_wake5_mv"

meas tran hold_wake20 find v(xchan.xcsa.hold) at=1.04e-3
meas tran in_wake20 find v(in) at=1.04e-3
meas tran out_wake20 find v(xchan.out) at=1.04e-3
meas tran diode_wake20 find v(xchan.xcsa.diode) at=1.04e-3
let hold_wake20_mv = (hold_wake20 - $enabled_hold)*1e3
echo "hold_wake20_mv = $&hold_wake20_mv"
let in_wake20_mv = (in_wake20 - $enabled_in)*1e3
echo "in_wake20_mv = $&in_wake20_mv"
let out_wake20_mv = (out_wake20 - $enabled_out)*1e3
echo "out_wake20_mv = $&out_wake20_mv"
let diode_wake20_mv = (diode_wake20 - $enabled_diode)*1e3
echo "diode_wake20_mv = $&diode_wake20_mv"

* wake from the steady power-down state
alterparam steady = 1
reset
save v(xchan.out) @n.xchan.xcsa.xsettle.nsg13_lv_pmos[gds]
tran 1n 65u 0 20n
let switch = @n.xchan.xcsa.xsettle.nsg13_lv_pmos[gds] / $enabled_switch
wrdata probe_steady.txt v(xchan.out) switch
.endc

.end
