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

* three exposures of photons every 5 us, each returned by a slow ramp
* window mode at mid-code: 3, 10, 25, 10, 3, 25, 10 and 10 ke-, four counted
* single mode, high trim code 0 then 31: 3, 10, 25 and 25 ke-, three counted each
vtest_src test_source 0 pwl(0 {rest}
+ 3u {rest} 3.005u {q3} 3.5u {q3} 7.5u {rest}
+ 8u {rest} 8.005u {q10} 8.5u {q10} 12.5u {rest}
+ 13u {rest} 13.005u {q25} 13.5u {q25} 17.5u {rest}
+ 18u {rest} 18.005u {q10} 18.5u {q10} 22.5u {rest}
+ 23u {rest} 23.005u {q3} 23.5u {q3} 27.5u {rest}
+ 28u {rest} 28.005u {q25} 28.5u {q25} 32.5u {rest}
+ 33u {rest} 33.005u {q10} 33.5u {q10} 37.5u {rest}
+ 38u {rest} 38.005u {q10} 38.5u {q10} 42.5u {rest}
+ 48u {rest} 48.005u {q3} 48.5u {q3} 52.5u {rest}
+ 53u {rest} 53.005u {q10} 53.5u {q10} 57.5u {rest}
+ 58u {rest} 58.005u {q25} 58.5u {q25} 62.5u {rest}
+ 63u {rest} 63.005u {q25} 63.5u {q25} 67.5u {rest}
+ 73u {rest} 73.005u {q3} 73.5u {q3} 77.5u {rest}
+ 78u {rest} 78.005u {q10} 78.5u {q10} 82.5u {rest}
+ 83u {rest} 83.005u {q25} 83.5u {q25} 87.5u {rest}
+ 88u {rest} 88.005u {q25} 88.5u {q25} 92.5u {rest})

* enabled
vpd_src pd_source 0 0

* exposures 1 to 43, 46 to 68 and 71 to 93 us, each read out by 13 shifts at 50 MHz
* the configuration {single, test_en, mask, trim_h, trim_l} is shifted in first bit first
* and loaded with shutter at 0: {0, 1, 0, 16, 16} after reset, then {1, 1, 0, 0, 16} and
* {1, 1, 0, 31, 16} during the first two readouts
* the load that turns test injection on moves the test plate by the rest level, about
* 10 ke- at the input, so it comes early enough for the output to settle before the
* shutter opens
vrst_src rst_source 0 pwl(0 {vddd} 50n {vddd} 51n 0 100n 0 101n {vddd})
vshutter_src shutter_source 0 pwl(0 0 1u 0 1.001u {vddd} 43u {vddd} 43.001u 0
+ 46u 0 46.001u {vddd} 68u {vddd} 68.001u 0 71u 0 71.001u {vddd} 93u {vddd} 93.001u 0)
vclk_src clk_source 0 pwl(0 0
+ 0.14u 0 0.141u {vddd} 0.15u {vddd} 0.151u 0 0.16u 0 0.161u {vddd} 0.17u {vddd} 0.171u 0
+ 0.18u 0 0.181u {vddd} 0.19u {vddd} 0.191u 0 0.2u 0 0.201u {vddd} 0.21u {vddd} 0.211u 0
+ 0.22u 0 0.221u {vddd} 0.23u {vddd} 0.231u 0 0.24u 0 0.241u {vddd} 0.25u {vddd} 0.251u 0
+ 0.26u 0 0.261u {vddd} 0.27u {vddd} 0.271u 0 0.28u 0 0.281u {vddd} 0.29u {vddd} 0.291u 0
+ 0.3u 0 0.301u {vddd} 0.31u {vddd} 0.311u 0 0.32u 0 0.321u {vddd} 0.33u {vddd} 0.331u 0
+ 0.34u 0 0.341u {vddd} 0.35u {vddd} 0.351u 0 0.36u 0 0.361u {vddd} 0.37u {vddd} 0.371u 0
+ 0.38u 0 0.381u {vddd} 0.39u {vddd} 0.391u 0 43.04u 0 43.041u {vddd} 43.05u {vddd} 43.051u 0
+ 43.06u 0 43.061u {vddd} 43.07u {vddd} 43.071u 0 43.08u 0 43.081u {vddd} 43.09u {vddd} 43.091u 0
+ 43.1u 0 43.101u {vddd} 43.11u {vddd} 43.111u 0 43.12u 0 43.121u {vddd} 43.13u {vddd} 43.131u 0
+ 43.14u 0 43.141u {vddd} 43.15u {vddd} 43.151u 0 43.16u 0 43.161u {vddd} 43.17u {vddd} 43.171u 0
+ 43.18u 0 43.181u {vddd} 43.19u {vddd} 43.191u 0 43.2u 0 43.201u {vddd} 43.21u {vddd} 43.211u 0
+ 43.22u 0 43.221u {vddd} 43.23u {vddd} 43.231u 0 43.24u 0 43.241u {vddd} 43.25u {vddd} 43.251u 0
+ 43.26u 0 43.261u {vddd} 43.27u {vddd} 43.271u 0 43.28u 0 43.281u {vddd} 43.29u {vddd} 43.291u 0
+ 68.04u 0 68.041u {vddd} 68.05u {vddd} 68.051u 0 68.06u 0 68.061u {vddd} 68.07u {vddd} 68.071u 0
+ 68.08u 0 68.081u {vddd} 68.09u {vddd} 68.091u 0 68.1u 0 68.101u {vddd} 68.11u {vddd} 68.111u 0
+ 68.12u 0 68.121u {vddd} 68.13u {vddd} 68.131u 0 68.14u 0 68.141u {vddd} 68.15u {vddd} 68.151u 0
+ 68.16u 0 68.161u {vddd} 68.17u {vddd} 68.171u 0 68.18u 0 68.181u {vddd} 68.19u {vddd} 68.191u 0
+ 68.2u 0 68.201u {vddd} 68.21u {vddd} 68.211u 0 68.22u 0 68.221u {vddd} 68.23u {vddd} 68.231u 0
+ 68.24u 0 68.241u {vddd} 68.25u {vddd} 68.251u 0 68.26u 0 68.261u {vddd} 68.27u {vddd} 68.271u 0
+ 68.28u 0 68.281u {vddd} 68.29u {vddd} 68.291u 0 93.04u 0 93.041u {vddd} 93.05u {vddd} 93.051u 0
+ 93.06u 0 93.061u {vddd} 93.07u {vddd} 93.071u 0 93.08u 0 93.081u {vddd} 93.09u {vddd} 93.091u 0
+ 93.1u 0 93.101u {vddd} 93.11u {vddd} 93.111u 0 93.12u 0 93.121u {vddd} 93.13u {vddd} 93.131u 0
+ 93.14u 0 93.141u {vddd} 93.15u {vddd} 93.151u 0 93.16u 0 93.161u {vddd} 93.17u {vddd} 93.171u 0
+ 93.18u 0 93.181u {vddd} 93.19u {vddd} 93.191u 0 93.2u 0 93.201u {vddd} 93.21u {vddd} 93.211u 0
+ 93.22u 0 93.221u {vddd} 93.23u {vddd} 93.231u 0 93.24u 0 93.241u {vddd} 93.25u {vddd} 93.251u 0
+ 93.26u 0 93.261u {vddd} 93.27u {vddd} 93.271u 0 93.28u 0 93.281u {vddd} 93.29u {vddd} 93.291u 0)
vdin_src din_source 0 pwl(0 0
+ 0.15u 0 0.151u {vddd} 0.17u {vddd} 0.171u 0 0.19u 0 0.191u {vddd} 0.21u {vddd} 0.211u 0
+ 0.29u 0 0.291u {vddd} 0.31u {vddd} 0.311u 0 43.03u 0 43.031u {vddd} 43.07u {vddd} 43.071u 0
+ 43.19u 0 43.191u {vddd} 43.21u {vddd} 43.211u 0 68.03u 0 68.031u {vddd} 68.07u {vddd} 68.071u 0
+ 68.09u 0 68.091u {vddd} 68.21u {vddd} 68.211u 0)
vload_src load_source 0 pwl(0 0
+ 0.4u 0 0.401u {vddd} 0.44u {vddd} 0.441u 0 43.32u 0 43.321u {vddd} 43.36u {vddd} 43.361u 0
+ 68.32u 0 68.321u {vddd} 68.36u {vddd} 68.361u 0)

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
tran 1n 93.4u 0 10n
set wr_singlescale
set wr_vecnames
wrdata count_long.txt v(clk) v(dout) v(counted) v(xchan.out) v(disc_l) v(disc_h)
+ v(test_en) v(th0) v(th1) v(th2) v(th3) v(th4) v(tl0) v(tl1) v(tl2) v(tl3) v(tl4)
.endc
.end
