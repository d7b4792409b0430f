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
.include fixtures/pixel.sp
.include fixtures/logic.sp
.include fixtures/configured.sp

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

* enabled
vpd_src pd_source 0 0

* reset pulse, configuration, exposure from 1 to 23 us, then 13 shifts at 50 MHz
* test injection on and trim at mid-code 16: {single, test_en, mask, trim_h, trim_l} =
* {0, 1, 0, 16, 16} is shifted in first bit first and loaded with shutter at 0
* the load that turns test injection on moves the test plate by the rest level, about
* 10 ke- at the input, so it comes early enough for the output to settle before the
* shutter opens
vrst_src rst_source 0 pwl(0 {vddd} 50n {vddd} 51n 0 100n 0 101n {vddd})
vshutter_src shutter_source 0 pwl(0 0 1u 0 1.001u {vddd} 23u {vddd} 23.001u 0)
vclk_src clk_source 0 pwl(0 0
+ 0.14u 0 0.141u {vddd} 0.15u {vddd} 0.151u 0 0.16u 0 0.161u {vddd} 0.17u {vddd} 0.171u 0
+ 0.18u 0 0.181u {vddd} 0.19u {vddd} 0.191u 0 0.2u 0 0.201u {vddd} 0.21u {vddd} 0.211u 0
+ 0.22u 0 0.221u {vddd} 0.23u {vddd} 0.231u 0 0.24u 0 0.241u {vddd} 0.25u {vddd} 0.251u 0
+ 0.26u 0 0.261u {vddd} 0.27u {vddd} 0.271u 0 0.28u 0 0.281u {vddd} 0.29u {vddd} 0.291u 0
+ 0.3u 0 0.301u {vddd} 0.31u {vddd} 0.311u 0 0.32u 0 0.321u {vddd} 0.33u {vddd} 0.331u 0
+ 0.34u 0 0.341u {vddd} 0.35u {vddd} 0.351u 0 0.36u 0 0.361u {vddd} 0.37u {vddd} 0.371u 0
+ 0.38u 0 0.381u {vddd} 0.39u {vddd} 0.391u 0 23.04u 0 23.041u {vddd} 23.05u {vddd} 23.051u 0
+ 23.06u 0 23.061u {vddd} 23.07u {vddd} 23.071u 0 23.08u 0 23.081u {vddd} 23.09u {vddd} 23.091u 0
+ 23.1u 0 23.101u {vddd} 23.11u {vddd} 23.111u 0 23.12u 0 23.121u {vddd} 23.13u {vddd} 23.131u 0
+ 23.14u 0 23.141u {vddd} 23.15u {vddd} 23.151u 0 23.16u 0 23.161u {vddd} 23.17u {vddd} 23.171u 0
+ 23.18u 0 23.181u {vddd} 23.19u {vddd} 23.191u 0 23.2u 0 23.201u {vddd} 23.21u {vddd} 23.211u 0
+ 23.22u 0 23.221u {vddd} 23.23u {vddd} 23.231u 0 23.24u 0 23.241u {vddd} 23.25u {vddd} 23.251u 0
+ 23.26u 0 23.261u {vddd} 23.27u {vddd} 23.271u 0 23.28u 0 23.281u {vddd} 23.29u {vddd} 23.291u 0)
vdin_src din_source 0 pwl(0 0
+ 0.15u 0 0.151u {vddd} 0.17u {vddd} 0.171u 0 0.19u 0 0.191u {vddd} 0.21u {vddd} 0.211u 0
+ 0.29u 0 0.291u {vddd} 0.31u {vddd} 0.311u 0)
vload_src load_source 0 pwl(0 0
+ 0.4u 0 0.401u {vddd} 0.44u {vddd} 0.441u 0)

.options method=gear
.control
save v(clk) v(dout) v(counted) v(xchan.out) v(disc_l) v(disc_h)
+ v(test_en) v(th0) v(th1) v(th2) v(th3) v(th4) v(tl0) v(tl1) v(tl2) v(tl3) v(tl4)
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
+ v(test_en) v(th0) v(th1) v(th2) v(th3) v(th4) v(tl0) v(tl1) v(tl2) v(tl3) v(tl4)
.endc
.end
