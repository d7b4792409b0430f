analog supply current, enabled and in power-down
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

* power-down from 5 us
vpd_src pd_source 0 pwl(0 0 5u 0 5.001u {vddd})

.options method=gear
.save i(vdda)

* the power-down window starts 150 us after pd rises, because the bias lines relax with tens of us at trickle currents
.control
tran 10n 205u 0 100n
let idd = -i(vdda)
meas tran idd_on avg idd from=2u to=4.9u
meas tran idd_pd avg idd from=155u to=205u
let idd_on_ua = idd_on*1e6
let idd_pd_na = idd_pd*1e9
echo "idd_on_ua = $&idd_on_ua"
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
