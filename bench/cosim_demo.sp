Laupix pixel logic in d_cosim, four counted photons read out by shifting

.param vddd = 1.2
.csparam threshold = {vddd / 2}

* bench sources through a line of 1 kOhm and 20 fF
.subckt line source pin
r1 source pin 1k
c1 pin 0 20f
.ends

* rst_n needs a falling edge after time 0, because the logic model starts at 0
vrst rst_source 0 pwl(0 0 2n 0 3n {vddd} 10n {vddd} 11n 0 40n 0 41n {vddd})
vshutter shutter_source 0 pwl(0 0 100n 0 101n {vddd} 1100n {vddd} 1101n 0)
vdisc_l disc_l_source 0 pwl(0 0
+ 200n 0 201n {vddd} 260n {vddd} 261n 0
+ 350n 0 351n {vddd} 410n {vddd} 411n 0
+ 500n 0 501n {vddd} 560n {vddd} 561n 0
+ 650n 0 651n {vddd} 710n {vddd} 711n 0
+ 800n 0 801n {vddd} 860n {vddd} 861n 0
+ 950n 0 951n {vddd} 1000n {vddd} 1001n 0
+ 1050n 0 1051n {vddd} 1150n {vddd} 1151n 0)
vdisc_h disc_h_source 0 pwl(0 0
+ 345n 0 346n {vddd} 380n {vddd} 381n 0
+ 652n 0 653n {vddd} 700n {vddd} 701n 0)
vclk clk_source 0 pulse(0 {vddd} 1140n 1n 1n 9n 20n)
vdin din_source 0 0
vload load_source 0 0

xclk clk_source clk line
xrst rst_source rst_n line
xshutter shutter_source shutter line
xdin din_source din line
xdisc_l disc_l_source disc_l line
xdisc_h disc_h_source disc_h line
xload load_source load line

* logic
abridge_in [clk rst_n shutter din load disc_l disc_h]
+ [clk_d rst_n_d shutter_d din_d load_d disc_l_d disc_h_d] to_digital
alogic [clk_d rst_n_d shutter_d din_d load_d disc_l_d disc_h_d]
+ [dout_d photon_enable_d veto_d counted_d test_en_d
+ th4_d th3_d th2_d th1_d th0_d tl4_d tl3_d tl2_d tl1_d tl0_d] pixel_logic
abridge_out [dout_d photon_enable_d veto_d counted_d] [dout photon_enable veto counted] to_analog

.model to_digital adc_bridge(in_low = {0.4 * vddd} in_high = {0.6 * vddd})
.model to_analog dac_bridge(out_low = 0 out_high = {vddd})

* the library path is relative to ROOT, the project root, where the control block moves
.model pixel_logic d_cosim(simulation = "build/logic/cosim/pixel_logic.so")

* readout loads
cdout dout 0 10f
cphoton_enable photon_enable 0 10f
cveto veto 0 10f
ccounted counted 0 10f

.control
set num_threads = 1
save dout photon_enable veto shutter
cd $ROOT
tran 0.1n 1395n

* dout sampled 5 ns before each rising edge of clk, most significant bit first
linearize dout
compose expected values 1 1 1 1 1 1 1 1 1 0 1 0 0
let ones = 0
let word = 0
let errors = 0
let bit_index = 0
while bit_index < 13
  let sample = v(dout)[11350 + 200 * bit_index]
  let bit = sample gt $&threshold
  let ones = ones + bit
  let word = 2 * word + bit
  let errors = errors + abs(bit - expected[bit_index])
  let bit_index = bit_index + 1
end
echo dout_word = $&word
echo dout_errors = $&errors
echo dout_ones = $&ones
.endc

.end
