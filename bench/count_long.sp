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
* 17.5 ke- 4 us apart, 100 ke- at 80 us and 10 ke- at 84 us, five counted
* single mode at high trim code 0: 3, 10, 25 and 25 ke-, then the same photons as
* window mode from 113 us, eight counted
* single mode at high trim code 31: 3, 10, 25 and 25 ke-, three counted
vtest_src count_source 0 pwl(0 {rest}
+ 43u {rest} 43.005u {q3} 43.5u {q3} 47.5u {rest}
+ 48u {rest} 48.005u {q10} 48.5u {q10} 52.5u {rest}
+ 53u {rest} 53.005u {q25} 53.5u {q25} 57.5u {rest}
+ 58u {rest} 58.005u {q10} 58.5u {q10} 62.5u {rest}
+ 63u {rest} 63.005u {under_low} 63.5u {under_low} 66.5u {rest}
+ 67u {rest} 67.005u {over_low} 67.5u {over_low} 70.5u {rest}
+ 71u {rest} 71.005u {under_high} 71.5u {under_high} 74.5u {rest}
+ 75u {rest} 75.005u {over_high} 75.5u {over_high} 78.5u {rest}
+ 84u {rest} 84.005u {q10} 84.5u {q10} 88.5u {rest}
+ 93u {rest} 93.005u {q3} 93.5u {q3} 97.5u {rest}
+ 98u {rest} 98.005u {q10} 98.5u {q10} 102.5u {rest}
+ 103u {rest} 103.005u {q25} 103.5u {q25} 107.5u {rest}
+ 108u {rest} 108.005u {q25} 108.5u {q25} 112.5u {rest}
+ 113u {rest} 113.005u {under_low} 113.5u {under_low} 116.5u {rest}
+ 117u {rest} 117.005u {over_low} 117.5u {over_low} 120.5u {rest}
+ 121u {rest} 121.005u {under_high} 121.5u {under_high} 124.5u {rest}
+ 125u {rest} 125.005u {over_high} 125.5u {over_high} 128.5u {rest}
+ 134u {rest} 134.005u {q10} 134.5u {q10} 138.5u {rest}
+ 143u {rest} 143.005u {q3} 143.5u {q3} 147.5u {rest}
+ 148u {rest} 148.005u {q10} 148.5u {q10} 152.5u {rest}
+ 153u {rest} 153.005u {q25} 153.5u {q25} 157.5u {rest}
+ 158u {rest} 158.005u {q25} 158.5u {q25} 162.5u {rest})

* the test line cannot reach 100 ke- (16 fC would need a 2 V step), so the over-range
* photons come from the sensor as a 5 ns current pulse
iphoton 0 in pulse(0 {100000 * 1.602e-19 / 5n} 80u 1n 1n 4n 50u 2)

* enabled
vpd_src pd_source 0 0

* exposures 42 to 89, 92 to 139 and 142 to 163 us, each read out by 13 shifts at 50 MHz
* the configuration {single, test_en, mask, trim_h, trim_l} is shifted in first bit first
* and loaded with shutter at 0: {0, 1, 0, 16, 16} after reset, then {1, 1, 0, 0, 16} and
* {1, 1, 0, 31, 16} during the first two readouts
* the load that turns test injection on moves the test plate by the rest level, about
* 10 ke- at the input, so it comes early enough for the output to settle before the scan
vrst_src rst_source 0 pwl(0 {vddd} 50n {vddd} 51n 0 100n 0 101n {vddd})
vshutter_src shutter_source 0 pwl(0 0 42u 0 42.001u {vddd} 89u {vddd} 89.001u 0
+ 92u 0 92.001u {vddd} 139u {vddd} 139.001u 0 142u 0 142.001u {vddd} 163u {vddd} 163.001u 0)
vclk_src clk_source 0 pwl(0 0
+ 0.14u 0 0.141u {vddd} 0.15u {vddd} 0.151u 0 0.16u 0 0.161u {vddd} 0.17u {vddd} 0.171u 0
+ 0.18u 0 0.181u {vddd} 0.19u {vddd} 0.191u 0 0.2u 0 0.201u {vddd} 0.21u {vddd} 0.211u 0
+ 0.22u 0 0.221u {vddd} 0.23u {vddd} 0.231u 0 0.24u 0 0.241u {vddd} 0.25u {vddd} 0.251u 0
+ 0.26u 0 0.261u {vddd} 0.27u {vddd} 0.271u 0 0.28u 0 0.281u {vddd} 0.29u {vddd} 0.291u 0
+ 0.3u 0 0.301u {vddd} 0.31u {vddd} 0.311u 0 0.32u 0 0.321u {vddd} 0.33u {vddd} 0.331u 0
+ 0.34u 0 0.341u {vddd} 0.35u {vddd} 0.351u 0 0.36u 0 0.361u {vddd} 0.37u {vddd} 0.371u 0
+ 0.38u 0 0.381u {vddd} 0.39u {vddd} 0.391u 0 89.04u 0 89.041u {vddd} 89.05u {vddd} 89.051u 0
+ 89.06u 0 89.061u {vddd} 89.07u {vddd} 89.071u 0 89.08u 0 89.081u {vddd} 89.09u {vddd} 89.091u 0
+ 89.1u 0 89.101u {vddd} 89.11u {vddd} 89.111u 0 89.12u 0 89.121u {vddd} 89.13u {vddd} 89.131u 0
+ 89.14u 0 89.141u {vddd} 89.15u {vddd} 89.151u 0 89.16u 0 89.161u {vddd} 89.17u {vddd} 89.171u 0
+ 89.18u 0 89.181u {vddd} 89.19u {vddd} 89.191u 0 89.2u 0 89.201u {vddd} 89.21u {vddd} 89.211u 0
+ 89.22u 0 89.221u {vddd} 89.23u {vddd} 89.231u 0 89.24u 0 89.241u {vddd} 89.25u {vddd} 89.251u 0
+ 89.26u 0 89.261u {vddd} 89.27u {vddd} 89.271u 0 89.28u 0 89.281u {vddd} 89.29u {vddd} 89.291u 0
+ 139.04u 0 139.041u {vddd} 139.05u {vddd} 139.051u 0 139.06u 0 139.061u {vddd} 139.07u {vddd} 139.071u 0
+ 139.08u 0 139.081u {vddd} 139.09u {vddd} 139.091u 0 139.1u 0 139.101u {vddd} 139.11u {vddd} 139.111u 0
+ 139.12u 0 139.121u {vddd} 139.13u {vddd} 139.131u 0 139.14u 0 139.141u {vddd} 139.15u {vddd} 139.151u 0
+ 139.16u 0 139.161u {vddd} 139.17u {vddd} 139.171u 0 139.18u 0 139.181u {vddd} 139.19u {vddd} 139.191u 0
+ 139.2u 0 139.201u {vddd} 139.21u {vddd} 139.211u 0 139.22u 0 139.221u {vddd} 139.23u {vddd} 139.231u 0
+ 139.24u 0 139.241u {vddd} 139.25u {vddd} 139.251u 0 139.26u 0 139.261u {vddd} 139.27u {vddd} 139.271u 0
+ 139.28u 0 139.281u {vddd} 139.29u {vddd} 139.291u 0 163.04u 0 163.041u {vddd} 163.05u {vddd} 163.051u 0
+ 163.06u 0 163.061u {vddd} 163.07u {vddd} 163.071u 0 163.08u 0 163.081u {vddd} 163.09u {vddd} 163.091u 0
+ 163.1u 0 163.101u {vddd} 163.11u {vddd} 163.111u 0 163.12u 0 163.121u {vddd} 163.13u {vddd} 163.131u 0
+ 163.14u 0 163.141u {vddd} 163.15u {vddd} 163.151u 0 163.16u 0 163.161u {vddd} 163.17u {vddd} 163.171u 0
+ 163.18u 0 163.181u {vddd} 163.19u {vddd} 163.191u 0 163.2u 0 163.201u {vddd} 163.21u {vddd} 163.211u 0
+ 163.22u 0 163.221u {vddd} 163.23u {vddd} 163.231u 0 163.24u 0 163.241u {vddd} 163.25u {vddd} 163.251u 0
+ 163.26u 0 163.261u {vddd} 163.27u {vddd} 163.271u 0 163.28u 0 163.281u {vddd} 163.29u {vddd} 163.291u 0)
vdin_src din_source 0 pwl(0 0
+ 0.15u 0 0.151u {vddd} 0.17u {vddd} 0.171u 0 0.19u 0 0.191u {vddd} 0.21u {vddd} 0.211u 0
+ 0.29u 0 0.291u {vddd} 0.31u {vddd} 0.311u 0 89.03u 0 89.031u {vddd} 89.07u {vddd} 89.071u 0
+ 89.19u 0 89.191u {vddd} 89.21u {vddd} 89.211u 0 139.03u 0 139.031u {vddd} 139.07u {vddd} 139.071u 0
+ 139.09u 0 139.091u {vddd} 139.21u {vddd} 139.211u 0)
vload_src load_source 0 pwl(0 0
+ 0.4u 0 0.401u {vddd} 0.44u {vddd} 0.441u 0 89.32u 0 89.321u {vddd} 89.36u {vddd} 89.361u 0
+ 139.32u 0 139.321u {vddd} 139.36u {vddd} 139.361u 0)

.csparam count_end = 163.4u
.options method=gear
.control
set wr_singlescale
set wr_vecnames
wrdata count_long.txt v(clk) v(dout) v(counted) v(xchan.out) v(disc_l) v(disc_h)
+ v(test_en) v(th0) v(th1) v(th2) v(th3) v(th4) v(tl0) v(tl1) v(tl2) v(tl3) v(tl4)
.endc
.end
