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

* device contributions add idid, flicker and igig, because the per-device total cannot be addressed by name

* 2 ke- photon, also the noise input
iphoton 0 in dc 0 ac 1 pulse(0 {2000*1.602e-19/5n} 100n 1n 1n 4n 1)

.options method=gear

.control
noise v(xchan.out) iphoton dec 50 1k 1g 1
setplot noise2
let total = onoise_total
let pair = sqrt(onoise_total_n.xchan.xcsa.xin1.nsg13_lv_pmos_idid^2 + onoise_total_n.xchan.xcsa.xin1.nsg13_lv_pmos_flicker^2 + onoise_total_n.xchan.xcsa.xin1.nsg13_lv_pmos_igig^2 + onoise_total_n.xchan.xcsa.xin2.nsg13_lv_pmos_idid^2 + onoise_total_n.xchan.xcsa.xin2.nsg13_lv_pmos_flicker^2 + onoise_total_n.xchan.xcsa.xin2.nsg13_lv_pmos_igig^2)
let folding = sqrt(onoise_total_n.xchan.xcsa.xsink1.nsg13_lv_nmos_idid^2 + onoise_total_n.xchan.xcsa.xsink1.nsg13_lv_nmos_flicker^2 + onoise_total_n.xchan.xcsa.xsink1.nsg13_lv_nmos_igig^2 + onoise_total_n.xchan.xcsa.xsink2.nsg13_lv_nmos_idid^2 + onoise_total_n.xchan.xcsa.xsink2.nsg13_lv_nmos_flicker^2 + onoise_total_n.xchan.xcsa.xsink2.nsg13_lv_nmos_igig^2)
let mirror = sqrt(onoise_total_n.xchan.xcsa.xtop1.nsg13_lv_pmos_idid^2 + onoise_total_n.xchan.xcsa.xtop1.nsg13_lv_pmos_flicker^2 + onoise_total_n.xchan.xcsa.xtop1.nsg13_lv_pmos_igig^2 + onoise_total_n.xchan.xcsa.xtop2.nsg13_lv_pmos_idid^2 + onoise_total_n.xchan.xcsa.xtop2.nsg13_lv_pmos_flicker^2 + onoise_total_n.xchan.xcsa.xtop2.nsg13_lv_pmos_igig^2)
let krum_pair = sqrt(onoise_total_n.xchan.xcsa.xkrum_out.nsg13_lv_nmos_idid^2 + onoise_total_n.xchan.xcsa.xkrum_out.nsg13_lv_nmos_flicker^2 + onoise_total_n.xchan.xcsa.xkrum_out.nsg13_lv_nmos_igig^2 + onoise_total_n.xchan.xcsa.xkrum_fbk.nsg13_lv_nmos_idid^2 + onoise_total_n.xchan.xcsa.xkrum_fbk.nsg13_lv_nmos_flicker^2 + onoise_total_n.xchan.xcsa.xkrum_fbk.nsg13_lv_nmos_igig^2)
let krum_tail = sqrt(onoise_total_n.xchan.xcsa.xktail.nsg13_lv_nmos_idid^2 + onoise_total_n.xchan.xcsa.xktail.nsg13_lv_nmos_flicker^2 + onoise_total_n.xchan.xcsa.xktail.nsg13_lv_nmos_igig^2)
let tail = sqrt(onoise_total_n.xchan.xcsa.xtail.nsg13_lv_pmos_idid^2 + onoise_total_n.xchan.xcsa.xtail.nsg13_lv_pmos_flicker^2 + onoise_total_n.xchan.xcsa.xtail.nsg13_lv_pmos_igig^2)
let cascodes = sqrt(onoise_total_n.xchan.xcsa.xcasn1.nsg13_lv_nmos_idid^2 + onoise_total_n.xchan.xcsa.xcasn1.nsg13_lv_nmos_flicker^2 + onoise_total_n.xchan.xcsa.xcasn1.nsg13_lv_nmos_igig^2 + onoise_total_n.xchan.xcsa.xcasn2.nsg13_lv_nmos_idid^2 + onoise_total_n.xchan.xcsa.xcasn2.nsg13_lv_nmos_flicker^2 + onoise_total_n.xchan.xcsa.xcasn2.nsg13_lv_nmos_igig^2 + onoise_total_n.xchan.xcsa.xcasp1.nsg13_lv_pmos_idid^2 + onoise_total_n.xchan.xcsa.xcasp1.nsg13_lv_pmos_flicker^2 + onoise_total_n.xchan.xcsa.xcasp1.nsg13_lv_pmos_igig^2 + onoise_total_n.xchan.xcsa.xcasp2.nsg13_lv_pmos_idid^2 + onoise_total_n.xchan.xcsa.xcasp2.nsg13_lv_pmos_flicker^2 + onoise_total_n.xchan.xcsa.xcasp2.nsg13_lv_pmos_igig^2)
let comp = sqrt(onoise_total_n.xchan.xcsa.xcomp.nsg13_lv_pmos_idid^2 + onoise_total_n.xchan.xcsa.xcomp.nsg13_lv_pmos_flicker^2 + onoise_total_n.xchan.xcsa.xcomp.nsg13_lv_pmos_igig^2)
let filter = sqrt(onoise_total_n.xchan.xcsa.xdiode.nsg13_lv_pmos_idid^2 + onoise_total_n.xchan.xcsa.xdiode.nsg13_lv_pmos_flicker^2 + onoise_total_n.xchan.xcsa.xdiode.nsg13_lv_pmos_igig^2 + onoise_total_n.xchan.xcsa.xseries.nsg13_lv_pmos_idid^2 + onoise_total_n.xchan.xcsa.xseries.nsg13_lv_pmos_flicker^2 + onoise_total_n.xchan.xcsa.xseries.nsg13_lv_pmos_igig^2 + onoise_total_n.xchan.xcsa.xreplica.nsg13_lv_pmos_idid^2 + onoise_total_n.xchan.xcsa.xreplica.nsg13_lv_pmos_flicker^2 + onoise_total_n.xchan.xcsa.xreplica.nsg13_lv_pmos_igig^2 + onoise_total_n.xchan.xcsa.xrsink.nsg13_lv_nmos_idid^2 + onoise_total_n.xchan.xcsa.xrsink.nsg13_lv_nmos_flicker^2 + onoise_total_n.xchan.xcsa.xrsink.nsg13_lv_nmos_igig^2 + onoise_total_n.xchan.xcsa.xrcancel.nsg13_lv_nmos_idid^2 + onoise_total_n.xchan.xcsa.xrcancel.nsg13_lv_nmos_flicker^2 + onoise_total_n.xchan.xcsa.xrcancel.nsg13_lv_nmos_igig^2)
let ref_filter = sqrt(onoise_total_n.xchan.xcsa.xref_series.nsg13_lv_pmos_idid^2 + onoise_total_n.xchan.xcsa.xref_series.nsg13_lv_pmos_flicker^2 + onoise_total_n.xchan.xcsa.xref_series.nsg13_lv_pmos_igig^2 + onoise_total_n.xchan.xcsa.xref_bypass.nsg13_lv_nmos_idid^2 + onoise_total_n.xchan.xcsa.xref_bypass.nsg13_lv_nmos_flicker^2 + onoise_total_n.xchan.xcsa.xref_bypass.nsg13_lv_nmos_igig^2)
let vref_line = onoise_total_r.xperiphery.xline_ref.rline
let shot = onoise_total_rshot

tran 0.1n 1.2u 0 0.2n
meas tran base avg v(xchan.out) from=50n to=99n
meas tran low min v(xchan.out) from=100n to=1.2u
let gain = (base - low)/2000

let enc = noise2.total/gain
let enc_pair = noise2.pair/gain
let enc_folding = noise2.folding/gain
let enc_mirror = noise2.mirror/gain
let enc_krum_pair = noise2.krum_pair/gain
let enc_krum_tail = noise2.krum_tail/gain
let enc_tail = noise2.tail/gain
let enc_cascodes = noise2.cascodes/gain
let enc_comp = noise2.comp/gain
let enc_filter = noise2.filter/gain
let enc_shot = noise2.shot/gain
let enc_vref = noise2.vref_line/gain
let enc_ref_filter = noise2.ref_filter/gain
let gain_mv_per_ke = gain*1e6
echo "enc_e = $&enc"
echo "enc_pair_e = $&enc_pair"
echo "enc_folding_e = $&enc_folding"
echo "enc_mirror_e = $&enc_mirror"
echo "enc_krum_pair_e = $&enc_krum_pair"
echo "enc_krum_tail_e = $&enc_krum_tail"
echo "enc_tail_e = $&enc_tail"
echo "enc_cascodes_e = $&enc_cascodes"
echo "enc_comp_e = $&enc_comp"
echo "enc_filter_e = $&enc_filter"
echo "enc_leakage_e = $&enc_shot"
echo "enc_vref_line_e = $&enc_vref"
echo "enc_ref_filter_e = $&enc_ref_filter"
echo "noise_gain_mv_per_ke = $&gain_mv_per_ke"
.endc

.end
