discriminator delay, single pulse and wake at mid-code
.include ../spice/disc.sp
.include ../spice/trimdac.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vfbk=0.72 thl=0.039 thh=0.104 gain=6.5u
.param iunit=12.1n ibias=0.5u
.param tpd=1u tlow=8u thigh=9u tbig=10u
.csparam tpd={tpd} tlow={tlow} thigh={thigh} tbig={tbig} vhalf={vddd/2}

* photon shape at the pin: source with tau 4 ns and 120 ns through the 10 ns line;
* shape is the peak of that response for a unit step of the source amplitude
.param shape=0.76416
.param qlow={thl/gain + 1000} qhigh={thh/gain + 1000} qbig=30000

* supplies
vdda_l vdda_l 0 {vdd}
vdda_h vdda_h 0 {vdd}
vddd vddd 0 {vddd}

* sensor chain output, modelled as photons through the 10 kOhm, 1 pF line
bin insrc 0 v = {vfbk}
+ - {qlow*gain/shape} * ((time > {tlow}) ? exp(-(time-{tlow})/120n) - exp(-(time-{tlow})/4n) : 0)
+ - {qhigh*gain/shape} * ((time > {thigh}) ? exp(-(time-{thigh})/120n) - exp(-(time-{thigh})/4n) : 0)
+ - {qbig*gain/shape} * ((time > {tbig}) ? exp(-(time-{tbig})/120n) - exp(-(time-{tbig})/4n) : 0)
rin insrc in 10k
cin in 0 1p

* thresholds
vthl thlsrc 0 {vfbk-thl}
rthl thlsrc vthl 10k
cthl vthl 0 1p
vthh thhsrc 0 {vfbk-thh}
rthh thhsrc vthh 10k
cthh vthh 0 1p

* bias: ideal sources stand in for the bias block until it exists
iibl 0 ibias_l pwl(0 0 {tpd} 0 {tpd+200n} {ibias})
iibh 0 ibias_h pwl(0 0 {tpd} 0 {tpd+200n} {ibias})

* trim gate: the bias block's local copy of vtrim, off in power-down, modelled as a
* master of eight units that ramps with ibias
ivtrim 0 vtrim pwl(0 0 {tpd} 0 {tpd+200n} {8*iunit})
xvtrim vtrim vtrim 0 0 sg13_lv_nmos w=4u l=6u ng=8
rvtg vtrim vtg 10k
cvtg vtg 0 1p

* power-down and code 16 from standard cells
vpdsrc pdsrc 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
xpdbuf pdd pdsrc vdda_l 0 sg13g2_buf_1
vset set 0 {vddd}
vclr clr 0 0
xb0 b0 set vddd 0 sg13g2_inv_1
xb1 b1 set vddd 0 sg13g2_inv_1
xb2 b2 set vddd 0 sg13g2_inv_1
xb3 b3 set vddd 0 sg13g2_inv_1
xb4 b4 clr vddd 0 sg13g2_inv_1

* discriminators and their DACs
xdl in vthl ibias_l pdd trim_l disc_l vdda_l 0 vddd 0 disc
xtl trim_l b0 b1 b2 b3 b4 vtg 0 trimdac
xdh in vthh ibias_h pdd trim_h disc_h vdda_h 0 vddd 0 disc
xth trim_h b0 b1 b2 b3 b4 vtg 0 trimdac

* logic input cells
xload_l disc_l_logic disc_l vddd 0 sg13g2_buf_1
xload_h disc_h_logic disc_h vddd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.control
save vtg in vthl vthh disc_l disc_h i(vdda_l) i(vdda_h)
tran 1n 11.5u

* supply currents, quiet windows
let pd_from = tpd/2
let pd_to = tpd - 50n
let on_from = tlow - 1u
let on_to = tlow - 50n
meas tran ipd avg i(vdda_h) from=$&pd_from to=$&pd_to
meas tran ion avg i(vdda_h) from=$&on_from to=$&on_to
let idd_pd_na = -ipd*1e9
let idd_ua = -ion*1e6

* delay at 1 ke- of overdrive
let low_end = tlow + 0.5u
let high_end = thigh + 0.5u
meas tran inmin_l min v(in) from=$&tlow to=$&low_end
meas tran inmin_h min v(in) from=$&thigh to=$&high_end
meas tran cross_l when v(in)=v(vthl) fall=1 from=$&tlow
meas tran rise_l when v(disc_l)=$&vhalf rise=1 from=$&tlow
meas tran cross_h when v(in)=v(vthh) fall=1 from=$&thigh
meas tran rise_h when v(disc_h)=$&vhalf rise=1 from=$&thigh
let overdrive_mv = (v(vthl)[0] - inmin_l)*1e3
let overdrive_high_mv = (v(vthh)[0] - inmin_h)*1e3
let delay_ns = (rise_l - cross_l)*1e9
let delay_high_ns = (rise_h - cross_h)*1e9

* rising edges counted per window
let hl = v(disc_l) gt vhalf
let hh = v(disc_h) gt vhalf
let n = length(hl)
let el = hl[1,n-1] * (1 - hl[0,n-2])
let eh = hh[1,n-1] * (1 - hh[0,n-2])
let ts = time[1,n-1]
let wl = el * (ts lt tlow)
let wh = eh * (ts lt tlow)
let pl = el * (ts gt tlow) * (ts lt thigh)
let ph = eh * (ts gt thigh) * (ts lt tbig)
let bl = el * (ts gt tbig)
let bh = eh * (ts gt tbig)
let wake_pulses = (mean(wl) + mean(wh)) * length(wl)
let pulses_low_7ke = mean(pl) * length(pl)
let pulses_high_17ke = mean(ph) * length(ph)
let pulses_low_30ke = mean(bl) * length(bl)
let pulses_high_30ke = mean(bh) * length(bh)

echo "delay_ns = $&delay_ns"
echo "delay_high_ns = $&delay_high_ns"
echo "overdrive_mv = $&overdrive_mv"
echo "overdrive_high_mv = $&overdrive_high_mv"
echo "idd_ua = $&idd_ua"
echo "idd_pd_na = $&idd_pd_na"
echo "wake_pulses = $&wake_pulses"
echo "pulses_low_7ke = $&pulses_low_7ke"
echo "pulses_high_17ke = $&pulses_high_17ke"
echo "pulses_low_30ke = $&pulses_low_30ke"
echo "pulses_high_30ke = $&pulses_high_30ke"
.endc
.end
