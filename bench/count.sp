counting below, inside and above the window at every corner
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
.include fixtures/logic.sp

* test charges through 8 fF
.param ke = {1000 * 1.602e-19 / 8f}
.param rest = 0.2
.param q3 = {rest + 3 * ke}
.param q10 = {rest + 10 * ke}
.param q25 = {rest + 25 * ke}

* window at 6 and 16 ke-, set in the control block from the settled baseline at 8 uV/e-,
* the typical gain after the ballistic deficit
.param thl = 0.68 thh = 0.62
vthl_src thl_source 0 {thl}
vthh_src thh_source 0 {thh}

* 3, 10, 25 and 10 ke- at 3, 8, 13 and 18 us, each returned by a slow ramp
vtest_src test_source 0 pwl(0 {rest}
+ 3u {rest} 3.005u {q3} 3.5u {q3} 7.5u {rest}
+ 8u {rest} 8.005u {q10} 8.5u {q10} 12.5u {rest}
+ 13u {rest} 13.005u {q25} 13.5u {q25} 17.5u {rest}
+ 18u {rest} 18.005u {q10} 18.5u {q10} 22.5u {rest})

* enabled, test injection on, trim at mid-code 16
vpd_src pd_source 0 0
vtest_en_src test_en_source 0 {vddd}
vtl0_src tl0_source 0 0
vtl1_src tl1_source 0 0
vtl2_src tl2_source 0 0
vtl3_src tl3_source 0 0
vtl4_src tl4_source 0 {vddd}
vth0_src th0_source 0 0
vth1_src th1_source 0 0
vth2_src th2_source 0 0
vth3_src th3_source 0 0
vth4_src th4_source 0 {vddd}

* reset pulse, exposure from 1 to 23 us, then 13 shifts at 50 MHz
vrst_src rst_source 0 pwl(0 {vddd} 50n {vddd} 51n 0 300n 0 301n {vddd})
vshutter_src shutter_source 0 pwl(0 0 1u 0 1.001u {vddd} 23u {vddd} 23.001u 0)
vclk_src clk_source 0 pulse(0 {vddd} 23.04u 1n 1n 9n 20n 13)
vdin_src din_source 0 0
vmask_src mask_source 0 0
vsingle_src single_source 0 0

.options method=gear
.control
save v(clk) v(dout) v(counted) v(xchan.out) v(disc_l) v(disc_h)
op
let baseline = v(xchan.out)
let low = baseline - 6000 * 8u
let high = baseline - 16000 * 8u
alterparam thl = $&low
alterparam thh = $&high
reset
echo "baseline_v = $&baseline"
tran 1n 23.4u 0 10n
set wr_singlescale
set wr_vecnames
wrdata count.txt v(clk) v(dout) v(counted) v(xchan.out) v(disc_l) v(disc_h)
.endc
.end
