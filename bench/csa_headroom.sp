preamplifier saturation margins at the operating point and at the 30 ke- output floor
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

* 30 ke- photon at 200 ns
iphoton 0 in pulse(0 {30000*1.602e-19/5n} 200n 1n 1n 4n 1)

.options method=gear

* margin is the model's own vds - vdss (psp vsat), which psp signs so that positive means saturated for
* either polarity. xseries works as a resistor near zero drain voltage and is left out.
* xdiode and xreplica are diode-connected and held to a margin of 0 and not 50 mV, because a diode's drain
* follows its own gate and never swings. In weak inversion psp's vdss is close to 4 kT/q, the drain voltage
* above which the channel current no longer depends on it, so the same figure is the test there.
.control
op
let margin_min = 1
foreach device tail in1 in2 top1 top2 casp1 casp2 comp
  let margin = @n.xchan.xcsa.x{$device}.nsg13_lv_pmos[vsat]
  echo "csa_margin_{$device}_v = $&margin"
  let margin_min = min(margin_min, margin)
end
foreach device sink1 sink2 casn1 casn2 krum_out krum_fbk ktail rsink rcancel
  let margin = @n.xchan.xcsa.x{$device}.nsg13_lv_nmos[vsat]
  echo "csa_margin_{$device}_v = $&margin"
  let margin_min = min(margin_min, margin)
end
let diode_min = 1
foreach device diode replica
  let margin = @n.xchan.xcsa.x{$device}.nsg13_lv_pmos[vsat]
  echo "csa_margin_{$device}_v = $&margin"
  let diode_min = min(diode_min, margin)
end
echo "csa_diode_margin_min_v = $&diode_min"
echo "csa_margin_min_v = $&margin_min"
let baseline_v = v(xchan.out)
echo "csa_baseline_v = $&baseline_v"

* compensation filter time constant
* xseries sits at zero drain-source voltage, so its small-signal gds sets the filter's resistance
let filter_farad = @c.xchan.xcsa.xfilter.c1[capacitance] + @n.xchan.xcsa.xcomp.nsg13_lv_pmos[cgg]
let tau_c_us = filter_farad/@n.xchan.xcsa.xseries.nsg13_lv_pmos[gds]*1e6
echo "csa_tau_c_us = $&tau_c_us"

* output branch at the bottom of the 30 ke- pulse
save v(xchan.out) @n.xchan.xcsa.xcasn1.nsg13_lv_nmos[vsat] @n.xchan.xcsa.xsink1.nsg13_lv_nmos[vsat] @n.xchan.xcsa.xcasp1.nsg13_lv_pmos[vsat] @n.xchan.xcsa.xtop1.nsg13_lv_pmos[vsat]
tran 0.2n 400n 0 0.5n
let floor_v = vecmin(v(xchan.out))
let pick = v(xchan.out) le floor_v
let weight = mean(pick)
let floor_casn1 = mean(pick*@n.xchan.xcsa.xcasn1.nsg13_lv_nmos[vsat])/weight
let floor_sink1 = mean(pick*@n.xchan.xcsa.xsink1.nsg13_lv_nmos[vsat])/weight
let floor_casp1 = mean(pick*@n.xchan.xcsa.xcasp1.nsg13_lv_pmos[vsat])/weight
let floor_top1 = mean(pick*@n.xchan.xcsa.xtop1.nsg13_lv_pmos[vsat])/weight
let floor_min = min(min(floor_casn1, floor_sink1), min(floor_casp1, floor_top1))
echo "csa_floor_v = $&floor_v"
echo "csa_floor_margin_casn1_v = $&floor_casn1"
echo "csa_floor_margin_sink1_v = $&floor_sink1"
echo "csa_floor_margin_casp1_v = $&floor_casp1"
echo "csa_floor_margin_top1_v = $&floor_top1"
echo "csa_floor_margin_min_v = $&floor_min"
.endc

.end
