equivalent noise charge at the preamplifier output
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

vpd_src pd_source 0 0

* leakage shot noise
* a 1 kOhm resistor held at 27 C drives a transconductance that turns its thermal noise into 2qI of 5 nA,
* because the ideal leakage source above makes no noise; the resistor carries no current, so DC and transient see nothing
rshot shot 0 1k temp=27
gshot 0 in shot 0 {sqrt(2*1.602e-19*5n/(4*1.380649e-23*300.15*1k))}

* 2 ke- photon, also the noise input
iphoton 0 in dc 0 ac 1 pulse(0 {2000*1.602e-19/5n} 100n 1n 1n 4n 1)

.options method=gear

.control
noise v(xchan.out) iphoton dec 50 1k 1g 1
setplot noise2
let total = onoise_total

* the output passes 90 % of its peak within 55 ns of the photon at every corner (linearity
* bench), and the run ends 250 ns after the photon
tran 0.1n 350n 0 0.2n
meas tran base avg v(xchan.out) from=50n to=99n
meas tran low min v(xchan.out) from=100n to=350n
let gain = (base - low)/2000

let enc = noise2.total/gain
let gain_mv_per_ke = gain*1e6
echo "enc_e = $&enc"
echo "noise_gain_mv_per_ke = $&gain_mv_per_ke"
.endc

.end
