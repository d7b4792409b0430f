long counting sequence, window and single-threshold modes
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

* 1.5 ke- either side of each threshold
.param under_low = {rest + 4.5 * ke}
.param over_low = {rest + 7.5 * ke}
.param under_high = {rest + 14.5 * ke}
.param over_high = {rest + 17.5 * ke}

* three exposures after the threshold scan, each photon returned by a slow ramp
* window mode at mid-code: 3, 10, 25 and 10 ke- 5 us apart, then 4.5, 7.5, 14.5 and
* 17.5 ke- 4 us apart, 100 ke- at 90 us and 10 ke- at 94 us, five counted
* single mode at high trim code 0: 3, 10, 25 and 25 ke-, then the same photons as
* window mode from 123 us, eight counted
* single mode at high trim code 31: 3, 10, 25 and 25 ke-, three counted
vtest_src count_source 0 pwl(0 {rest}
+ 53u {rest} 53.005u {q3} 53.5u {q3} 57.5u {rest}
+ 58u {rest} 58.005u {q10} 58.5u {q10} 62.5u {rest}
+ 63u {rest} 63.005u {q25} 63.5u {q25} 67.5u {rest}
+ 68u {rest} 68.005u {q10} 68.5u {q10} 72.5u {rest}
+ 73u {rest} 73.005u {under_low} 73.5u {under_low} 76.5u {rest}
+ 77u {rest} 77.005u {over_low} 77.5u {over_low} 80.5u {rest}
+ 81u {rest} 81.005u {under_high} 81.5u {under_high} 84.5u {rest}
+ 85u {rest} 85.005u {over_high} 85.5u {over_high} 88.5u {rest}
+ 94u {rest} 94.005u {q10} 94.5u {q10} 98.5u {rest}
+ 103u {rest} 103.005u {q3} 103.5u {q3} 107.5u {rest}
+ 108u {rest} 108.005u {q10} 108.5u {q10} 112.5u {rest}
+ 113u {rest} 113.005u {q25} 113.5u {q25} 117.5u {rest}
+ 118u {rest} 118.005u {q25} 118.5u {q25} 122.5u {rest}
+ 123u {rest} 123.005u {under_low} 123.5u {under_low} 126.5u {rest}
+ 127u {rest} 127.005u {over_low} 127.5u {over_low} 130.5u {rest}
+ 131u {rest} 131.005u {under_high} 131.5u {under_high} 134.5u {rest}
+ 135u {rest} 135.005u {over_high} 135.5u {over_high} 138.5u {rest}
+ 144u {rest} 144.005u {q10} 144.5u {q10} 148.5u {rest}
+ 153u {rest} 153.005u {q3} 153.5u {q3} 157.5u {rest}
+ 158u {rest} 158.005u {q10} 158.5u {q10} 162.5u {rest}
+ 163u {rest} 163.005u {q25} 163.5u {q25} 167.5u {rest}
+ 168u {rest} 168.005u {q25} 168.5u {q25} 172.5u {rest})

* the test line cannot reach 100 ke- (16 fC would need a 2 V step), so the over-range
* photons come from the sensor as a 5 ns current pulse
iphoton 0 in pulse(0 {100000 * 1.602e-19 / 5n} 90u 1n 1n 4n 50u 2)

* enabled
vpd_src pd_source 0 0

* exposures 52 to 99, 102 to 149 and 152 to 173 us, each read out by 13 shifts at 50 MHz
* the configuration {single, test_en, mask, trim_h, trim_l} is shifted in first bit first
* and loaded with shutter at 0: {0, 1, 0, 16, 16} after reset, then {1, 1, 0, 0, 16} and
* {1, 1, 0, 31, 16} during the first two readouts
* the load that turns test injection on moves the test plate by the rest level, about
* 10 ke- at the input, so it comes early enough for the output to settle before the scan
vrst_src rst_source 0 pwl(0 {vddd} 50n {vddd} 51n 0 100n 0 101n {vddd})
vshutter_src shutter_source 0 pwl(0 0 52u 0 52.001u {vddd} 99u {vddd} 99.001u 0
+ 102u 0 102.001u {vddd} 149u {vddd} 149.001u 0 152u 0 152.001u {vddd} 173u {vddd} 173.001u 0)
vclk_src clk_source 0 pwl(0 0
+ 0.14u 0 0.141u {vddd} 0.15u {vddd} 0.151u 0 0.16u 0 0.161u {vddd} 0.17u {vddd} 0.171u 0
+ 0.18u 0 0.181u {vddd} 0.19u {vddd} 0.191u 0 0.2u 0 0.201u {vddd} 0.21u {vddd} 0.211u 0
+ 0.22u 0 0.221u {vddd} 0.23u {vddd} 0.231u 0 0.24u 0 0.241u {vddd} 0.25u {vddd} 0.251u 0
+ 0.26u 0 0.261u {vddd} 0.27u {vddd} 0.271u 0 0.28u 0 0.281u {vddd} 0.29u {vddd} 0.291u 0
+ 0.3u 0 0.301u {vddd} 0.31u {vddd} 0.311u 0 0.32u 0 0.321u {vddd} 0.33u {vddd} 0.331u 0
+ 0.34u 0 0.341u {vddd} 0.35u {vddd} 0.351u 0 0.36u 0 0.361u {vddd} 0.37u {vddd} 0.371u 0
+ 0.38u 0 0.381u {vddd} 0.39u {vddd} 0.391u 0 99.04u 0 99.041u {vddd} 99.05u {vddd} 99.051u 0
+ 99.06u 0 99.061u {vddd} 99.07u {vddd} 99.071u 0 99.08u 0 99.081u {vddd} 99.09u {vddd} 99.091u 0
+ 99.1u 0 99.101u {vddd} 99.11u {vddd} 99.111u 0 99.12u 0 99.121u {vddd} 99.13u {vddd} 99.131u 0
+ 99.14u 0 99.141u {vddd} 99.15u {vddd} 99.151u 0 99.16u 0 99.161u {vddd} 99.17u {vddd} 99.171u 0
+ 99.18u 0 99.181u {vddd} 99.19u {vddd} 99.191u 0 99.2u 0 99.201u {vddd} 99.21u {vddd} 99.211u 0
+ 99.22u 0 99.221u {vddd} 99.23u {vddd} 99.231u 0 99.24u 0 99.241u {vddd} 99.25u {vddd} 99.251u 0
+ 99.26u 0 99.261u {vddd} 99.27u {vddd} 99.271u 0 99.28u 0 99.281u {vddd} 99.29u {vddd} 99.291u 0
+ 149.04u 0 149.041u {vddd} 149.05u {vddd} 149.051u 0 149.06u 0 149.061u {vddd} 149.07u {vddd} 149.071u 0
+ 149.08u 0 149.081u {vddd} 149.09u {vddd} 149.091u 0 149.1u 0 149.101u {vddd} 149.11u {vddd} 149.111u 0
+ 149.12u 0 149.121u {vddd} 149.13u {vddd} 149.131u 0 149.14u 0 149.141u {vddd} 149.15u {vddd} 149.151u 0
+ 149.16u 0 149.161u {vddd} 149.17u {vddd} 149.171u 0 149.18u 0 149.181u {vddd} 149.19u {vddd} 149.191u 0
+ 149.2u 0 149.201u {vddd} 149.21u {vddd} 149.211u 0 149.22u 0 149.221u {vddd} 149.23u {vddd} 149.231u 0
+ 149.24u 0 149.241u {vddd} 149.25u {vddd} 149.251u 0 149.26u 0 149.261u {vddd} 149.27u {vddd} 149.271u 0
+ 149.28u 0 149.281u {vddd} 149.29u {vddd} 149.291u 0 173.04u 0 173.041u {vddd} 173.05u {vddd} 173.051u 0
+ 173.06u 0 173.061u {vddd} 173.07u {vddd} 173.071u 0 173.08u 0 173.081u {vddd} 173.09u {vddd} 173.091u 0
+ 173.1u 0 173.101u {vddd} 173.11u {vddd} 173.111u 0 173.12u 0 173.121u {vddd} 173.13u {vddd} 173.131u 0
+ 173.14u 0 173.141u {vddd} 173.15u {vddd} 173.151u 0 173.16u 0 173.161u {vddd} 173.17u {vddd} 173.171u 0
+ 173.18u 0 173.181u {vddd} 173.19u {vddd} 173.191u 0 173.2u 0 173.201u {vddd} 173.21u {vddd} 173.211u 0
+ 173.22u 0 173.221u {vddd} 173.23u {vddd} 173.231u 0 173.24u 0 173.241u {vddd} 173.25u {vddd} 173.251u 0
+ 173.26u 0 173.261u {vddd} 173.27u {vddd} 173.271u 0 173.28u 0 173.281u {vddd} 173.29u {vddd} 173.291u 0)
vdin_src din_source 0 pwl(0 0
+ 0.15u 0 0.151u {vddd} 0.17u {vddd} 0.171u 0 0.19u 0 0.191u {vddd} 0.21u {vddd} 0.211u 0
+ 0.29u 0 0.291u {vddd} 0.31u {vddd} 0.311u 0 99.03u 0 99.031u {vddd} 99.07u {vddd} 99.071u 0
+ 99.19u 0 99.191u {vddd} 99.21u {vddd} 99.211u 0 149.03u 0 149.031u {vddd} 149.07u {vddd} 149.071u 0
+ 149.09u 0 149.091u {vddd} 149.21u {vddd} 149.211u 0)
vload_src load_source 0 pwl(0 0
+ 0.4u 0 0.401u {vddd} 0.44u {vddd} 0.441u 0 99.32u 0 99.321u {vddd} 99.36u {vddd} 99.361u 0
+ 149.32u 0 149.321u {vddd} 149.36u {vddd} 149.361u 0)

.csparam count_end = 173.4u
.options method=gear
.control
set wr_singlescale
set wr_vecnames
wrdata count_long.txt v(clk) v(dout) v(counted) v(xchan.out) v(disc_l) v(disc_h)
+ v(test_en) v(th0) v(th1) v(th2) v(th3) v(th4) v(tl0) v(tl1) v(tl2) v(tl3) v(tl4)
.endc
.end
