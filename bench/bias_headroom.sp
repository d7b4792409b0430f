saturation margin of the bias mirrors and cascodes, enabled, whole channel as the load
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

.options method=gear

* margin is psp's vds - vdss (vsat), positive when saturated for either polarity. The lower unit of
* each series pair (xstack_tail, xtrickle2) works in triode by design and is left out, as are the switches.
* The diode-connected devices are held to a margin of 0 and not 50 mV, because a diode's drain follows
* its own gate and never swings. In weak inversion psp's vdss is close to 4 kT/q (0.10 V at 27 C, 0.12 V
* at 85 C), the drain voltage above which the channel current no longer depends on it, so the same figure
* is the honest test there: below it the diode carries less than its copies at a large drain voltage.
.control
op
let margin_min = 1
let diode_min = 1
foreach device ref_p copy_tail ref_cp trickle
  let margin = @n.xchan.xbias.x{$device}.nsg13_lv_nmos[vsat]
  echo "margin_{$device}_v = $&margin"
  let margin_min = min(margin_min, margin)
end
foreach device src_n src_cn src_l src_h tr_r
  let margin = @n.xchan.xbias.x{$device}.nsg13_lv_pmos[vsat]
  echo "margin_{$device}_v = $&margin"
  let margin_min = min(margin_min, margin)
end
foreach device diode_n diode_cn base_cn diode_r
  let margin = @n.xchan.xbias.x{$device}.nsg13_lv_nmos[vsat]
  echo "margin_{$device}_v = $&margin"
  let diode_min = min(diode_min, margin)
end
foreach device diode_p diode_tail diode_cp diode_t
  let margin = @n.xchan.xbias.x{$device}.nsg13_lv_pmos[vsat]
  echo "margin_{$device}_v = $&margin"
  let diode_min = min(diode_min, margin)
end
echo "bias_margin_min_v = $&margin_min"
echo "bias_diode_margin_min_v = $&diode_min"

* vbr copy error, the replica sink against its diode
let vbr_copy = @n.xchan.xcsa.xrsink.nsg13_lv_nmos[ids]/@n.xchan.xbias.xdiode_r.nsg13_lv_nmos[ids]
echo "bias_vbr_copy_ratio = $&vbr_copy"
.endc
.end
