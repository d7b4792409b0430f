trim DAC step and span, trip level of in against a fixed threshold
.include ../spice/disc.sp
.include ../spice/trimdac.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vfbk=0.72 thl=0.039 gain=6.5u
.param iunit=12.1n ibias=0.5u
.csparam vth0={vfbk-thl} vfbk={vfbk} gain={gain} vhalf={vddd/2} vdig={vddd}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* input and threshold through the periphery line
vin insrc 0 {vfbk}
rin insrc in 10k
cin in 0 1p
vth thsrc 0 {vfbk-thl}
rth thsrc vth 10k
cth vth 0 1p

* bias: an ideal source stands in for the bias block until it exists
iib 0 ibias {ibias}

* trim unit master in the periphery
ivtrim 0 vtrim {iunit}
xvtrim vtrim vtrim 0 0 sg13_lv_nmos w=0.5u l=6u
rvtg vtrim vtg 10k
cvtg vtg 0 1p

* code from standard cells, inverted at their inputs
vpd pdsrc 0 {vdd}
xpdbuf pdd pdsrc vdda 0 sg13g2_inv_1
vc0 c0 0 {vddd}
vc1 c1 0 {vddd}
vc2 c2 0 {vddd}
vc3 c3 0 {vddd}
vc4 c4 0 {vddd}
xb0 b0 c0 vddd 0 sg13g2_inv_1
xb1 b1 c1 vddd 0 sg13g2_inv_1
xb2 b2 c2 vddd 0 sg13g2_inv_1
xb3 b3 c3 vddd 0 sg13g2_inv_1
xb4 b4 c4 vddd 0 sg13g2_inv_1

xd in vth ibias pdd trim out vdda 0 vddd 0 disc
xt trim b0 b1 b2 b3 b4 vtg 0 trimdac
xload out_logic out vddd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.control
save out
let vstart = vfbk
let vstop = vfbk - 0.1

* trip level for each code, in falling as a photon moves it
foreach code 0 15 16 31
  let c0 = vdig * (1 - (floor($code/1) % 2))
  let c1 = vdig * (1 - (floor($code/2) % 2))
  let c2 = vdig * (1 - (floor($code/4) % 2))
  let c3 = vdig * (1 - (floor($code/8) % 2))
  let c4 = vdig * (1 - (floor($code/16) % 2))
  alter vc0 dc = $&c0
  alter vc1 dc = $&c1
  alter vc2 dc = $&c2
  alter vc3 dc = $&c3
  alter vc4 dc = $&c4
  dc vin $&vstart $&vstop -50u
  meas dc trip when v(out)=$&vhalf rise=1
  set level = $&trip
  setplot const
  let trip_$code = $level
end

* release level at mid-code
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = $&vdig
dc vin $&vstop $&vstart 50u
meas dc release when v(out)=$&vhalf fall=1
set level = $&release
setplot const
let release = $level

let span_mv = (trip_31 - trip_0)*1e3
let lsb_mv = span_mv/31
let offset_mv = ((trip_15 + trip_16)/2 - vth0)*1e3
let mid_step_lsb = (trip_16 - trip_15)*1e3/lsb_mv
let hysteresis_mv = (release - trip_16)*1e3
let lsb_e = lsb_mv*1e-3/gain
let span_e = span_mv*1e-3/gain
let offset_e = offset_mv*1e-3/gain
let hysteresis_e = hysteresis_mv*1e-3/gain
let code0_mv = (trip_0 - vth0)*1e3
let code31_mv = (trip_31 - vth0)*1e3

echo "lsb_mv = $&lsb_mv"
echo "lsb_e = $&lsb_e"
echo "span_mv = $&span_mv"
echo "span_e = $&span_e"
echo "offset_mv = $&offset_mv"
echo "offset_e = $&offset_e"
echo "code0_mv = $&code0_mv"
echo "code31_mv = $&code31_mv"
echo "mid_step_lsb = $&mid_step_lsb"
echo "hysteresis_mv = $&hysteresis_mv"
echo "hysteresis_e = $&hysteresis_e"
.endc
.end
