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
.include fixtures/threshold_scan.sp

.param q3 = {rest + 3 * ke}
.param q10 = {rest + 10 * ke}
.param q25 = {rest + 25 * ke}

* 3, 10, 25 and 10 ke- at 53, 58, 63 and 68 us, each returned by a slow ramp
vtest_src count_source 0 pwl(0 {rest}
+ 53u {rest} 53.005u {q3} 53.5u {q3} 57.5u {rest}
+ 58u {rest} 58.005u {q10} 58.5u {q10} 62.5u {rest}
+ 63u {rest} 63.005u {q25} 63.5u {q25} 67.5u {rest}
+ 68u {rest} 68.005u {q10} 68.5u {q10} 72.5u {rest})

* enabled
vpd_src pd_source 0 0

* reset pulse, configuration, exposure from 52 to 73 us, then 13 shifts at 50 MHz
* test injection on and trim at mid-code 16: {single, test_en, mask, trim_h, trim_l} =
* {0, 1, 0, 16, 16} is shifted in first bit first and loaded with shutter at 0
* the load that turns test injection on moves the test plate by the rest level, about
* 10 ke- at the input, so it comes early enough for the output to settle before the scan
vrst_src rst_source 0 pwl(0 {vddd} 50n {vddd} 51n 0 100n 0 101n {vddd})
vshutter_src shutter_source 0 pwl(0 0 52u 0 52.001u {vddd} 73u {vddd} 73.001u 0)
vclk_src clk_source 0 pwl(0 0
+ 0.14u 0 0.141u {vddd} 0.15u {vddd} 0.151u 0 0.16u 0 0.161u {vddd} 0.17u {vddd} 0.171u 0
+ 0.18u 0 0.181u {vddd} 0.19u {vddd} 0.191u 0 0.2u 0 0.201u {vddd} 0.21u {vddd} 0.211u 0
+ 0.22u 0 0.221u {vddd} 0.23u {vddd} 0.231u 0 0.24u 0 0.241u {vddd} 0.25u {vddd} 0.251u 0
+ 0.26u 0 0.261u {vddd} 0.27u {vddd} 0.271u 0 0.28u 0 0.281u {vddd} 0.29u {vddd} 0.291u 0
+ 0.3u 0 0.301u {vddd} 0.31u {vddd} 0.311u 0 0.32u 0 0.321u {vddd} 0.33u {vddd} 0.331u 0
+ 0.34u 0 0.341u {vddd} 0.35u {vddd} 0.351u 0 0.36u 0 0.361u {vddd} 0.37u {vddd} 0.371u 0
+ 0.38u 0 0.381u {vddd} 0.39u {vddd} 0.391u 0 73.04u 0 73.041u {vddd} 73.05u {vddd} 73.051u 0
+ 73.06u 0 73.061u {vddd} 73.07u {vddd} 73.071u 0 73.08u 0 73.081u {vddd} 73.09u {vddd} 73.091u 0
+ 73.1u 0 73.101u {vddd} 73.11u {vddd} 73.111u 0 73.12u 0 73.121u {vddd} 73.13u {vddd} 73.131u 0
+ 73.14u 0 73.141u {vddd} 73.15u {vddd} 73.151u 0 73.16u 0 73.161u {vddd} 73.17u {vddd} 73.171u 0
+ 73.18u 0 73.181u {vddd} 73.19u {vddd} 73.191u 0 73.2u 0 73.201u {vddd} 73.21u {vddd} 73.211u 0
+ 73.22u 0 73.221u {vddd} 73.23u {vddd} 73.231u 0 73.24u 0 73.241u {vddd} 73.25u {vddd} 73.251u 0
+ 73.26u 0 73.261u {vddd} 73.27u {vddd} 73.271u 0 73.28u 0 73.281u {vddd} 73.29u {vddd} 73.291u 0)
vdin_src din_source 0 pwl(0 0
+ 0.15u 0 0.151u {vddd} 0.17u {vddd} 0.171u 0 0.19u 0 0.191u {vddd} 0.21u {vddd} 0.211u 0
+ 0.29u 0 0.291u {vddd} 0.31u {vddd} 0.311u 0)
vload_src load_source 0 pwl(0 0
+ 0.4u 0 0.401u {vddd} 0.44u {vddd} 0.441u 0)

.csparam count_end = 73.4u
.options method=gear
.control
set wr_singlescale
set wr_vecnames
wrdata count.txt v(clk) v(dout) v(counted) v(xchan.out) v(disc_l) v(disc_h)
+ v(test_en) v(th0) v(th1) v(th2) v(th3) v(th4) v(tl0) v(tl1) v(tl2) v(tl3) v(tl4)
.endc
.end
