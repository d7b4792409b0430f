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

* exposures 1 to 43, 46 to 68 and 71 to 93 us, each read out by 13 shifts at 50 MHz
* mode and trim change only with shutter at 0
vrst_src rst_source 0 pwl(0 {vddd} 50n {vddd} 51n 0 300n 0 301n {vddd})
vshutter_src shutter_source 0 pwl(0 0 1u 0 1.001u {vddd} 43u {vddd} 43.001u 0
+ 46u 0 46.001u {vddd} 68u {vddd} 68.001u 0 71u 0 71.001u {vddd} 93u {vddd} 93.001u 0)
vclk_src clk_source 0 pwl(0 0
+ 43.04u 0 43.041u {vddd} 43.05u {vddd} 43.051u 0 43.06u 0 43.061u {vddd} 43.07u {vddd} 43.071u 0
+ 43.08u 0 43.081u {vddd} 43.09u {vddd} 43.091u 0 43.10u 0 43.101u {vddd} 43.11u {vddd} 43.111u 0
+ 43.12u 0 43.121u {vddd} 43.13u {vddd} 43.131u 0 43.14u 0 43.141u {vddd} 43.15u {vddd} 43.151u 0
+ 43.16u 0 43.161u {vddd} 43.17u {vddd} 43.171u 0 43.18u 0 43.181u {vddd} 43.19u {vddd} 43.191u 0
+ 43.20u 0 43.201u {vddd} 43.21u {vddd} 43.211u 0 43.22u 0 43.221u {vddd} 43.23u {vddd} 43.231u 0
+ 43.24u 0 43.241u {vddd} 43.25u {vddd} 43.251u 0 43.26u 0 43.261u {vddd} 43.27u {vddd} 43.271u 0
+ 43.28u 0 43.281u {vddd} 43.29u {vddd} 43.291u 0
+ 68.04u 0 68.041u {vddd} 68.05u {vddd} 68.051u 0 68.06u 0 68.061u {vddd} 68.07u {vddd} 68.071u 0
+ 68.08u 0 68.081u {vddd} 68.09u {vddd} 68.091u 0 68.10u 0 68.101u {vddd} 68.11u {vddd} 68.111u 0
+ 68.12u 0 68.121u {vddd} 68.13u {vddd} 68.131u 0 68.14u 0 68.141u {vddd} 68.15u {vddd} 68.151u 0
+ 68.16u 0 68.161u {vddd} 68.17u {vddd} 68.171u 0 68.18u 0 68.181u {vddd} 68.19u {vddd} 68.191u 0
+ 68.20u 0 68.201u {vddd} 68.21u {vddd} 68.211u 0 68.22u 0 68.221u {vddd} 68.23u {vddd} 68.231u 0
+ 68.24u 0 68.241u {vddd} 68.25u {vddd} 68.251u 0 68.26u 0 68.261u {vddd} 68.27u {vddd} 68.271u 0
+ 68.28u 0 68.281u {vddd} 68.29u {vddd} 68.291u 0
+ 93.04u 0 93.041u {vddd} 93.05u {vddd} 93.051u 0 93.06u 0 93.061u {vddd} 93.07u {vddd} 93.071u 0
+ 93.08u 0 93.081u {vddd} 93.09u {vddd} 93.091u 0 93.10u 0 93.101u {vddd} 93.11u {vddd} 93.111u 0
+ 93.12u 0 93.121u {vddd} 93.13u {vddd} 93.131u 0 93.14u 0 93.141u {vddd} 93.15u {vddd} 93.151u 0
+ 93.16u 0 93.161u {vddd} 93.17u {vddd} 93.171u 0 93.18u 0 93.181u {vddd} 93.19u {vddd} 93.191u 0
+ 93.20u 0 93.201u {vddd} 93.21u {vddd} 93.211u 0 93.22u 0 93.221u {vddd} 93.23u {vddd} 93.231u 0
+ 93.24u 0 93.241u {vddd} 93.25u {vddd} 93.251u 0 93.26u 0 93.261u {vddd} 93.27u {vddd} 93.271u 0
+ 93.28u 0 93.281u {vddd} 93.29u {vddd} 93.291u 0)
vdin_src din_source 0 0
vmask_src mask_source 0 0
vsingle_src single_source 0 pwl(0 0 44u 0 44.001u {vddd})

* enabled, test injection on, low trim at mid-code 16, high trim 16, then 0, then 31
vpd_src pd_source 0 0
vtest_en_src test_en_source 0 {vddd}
vtl0_src tl0_source 0 0
vtl1_src tl1_source 0 0
vtl2_src tl2_source 0 0
vtl3_src tl3_source 0 0
vtl4_src tl4_source 0 {vddd}
vth0_src th0_source 0 pwl(0 0 69u 0 69.001u {vddd})
vth1_src th1_source 0 pwl(0 0 69u 0 69.001u {vddd})
vth2_src th2_source 0 pwl(0 0 69u 0 69.001u {vddd})
vth3_src th3_source 0 pwl(0 0 69u 0 69.001u {vddd})
vth4_src th4_source 0 pwl(0 {vddd} 44u {vddd} 44.001u 0 69u 0 69.001u {vddd})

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
tran 1n 93.4u 0 10n
set wr_singlescale
set wr_vecnames
wrdata count_long.txt v(clk) v(dout) v(counted) v(xchan.out) v(disc_l) v(disc_h)
.endc
.end
