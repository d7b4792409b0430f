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

* the margin is vds less the model's own vdss, both as magnitudes for either polarity.
* the lower unit of each series pair (xstack_tail, xtrickle2) works in triode by design
* and is left out, as are the switches.
.control
op
let margins = vector(17)
let margin_ref_p_v = @n.xchan.xbias.xref_p.nsg13_lv_nmos[vds] - @n.xchan.xbias.xref_p.nsg13_lv_nmos[vdss]
let margins[0] = margin_ref_p_v
echo "margin_ref_p_v = $&margin_ref_p_v"
let margin_diode_p_v = @n.xchan.xbias.xdiode_p.nsg13_lv_pmos[vds] - @n.xchan.xbias.xdiode_p.nsg13_lv_pmos[vdss]
let margins[1] = margin_diode_p_v
echo "margin_diode_p_v = $&margin_diode_p_v"
let margin_src_n_v = @n.xchan.xbias.xsrc_n.nsg13_lv_pmos[vds] - @n.xchan.xbias.xsrc_n.nsg13_lv_pmos[vdss]
let margins[2] = margin_src_n_v
echo "margin_src_n_v = $&margin_src_n_v"
let margin_diode_n_v = @n.xchan.xbias.xdiode_n.nsg13_lv_nmos[vds] - @n.xchan.xbias.xdiode_n.nsg13_lv_nmos[vdss]
let margins[3] = margin_diode_n_v
echo "margin_diode_n_v = $&margin_diode_n_v"
let margin_copy_tail_v = @n.xchan.xbias.xcopy_tail.nsg13_lv_nmos[vds] - @n.xchan.xbias.xcopy_tail.nsg13_lv_nmos[vdss]
let margins[4] = margin_copy_tail_v
echo "margin_copy_tail_v = $&margin_copy_tail_v"
let margin_diode_tail_v = @n.xchan.xbias.xdiode_tail.nsg13_lv_pmos[vds] - @n.xchan.xbias.xdiode_tail.nsg13_lv_pmos[vdss]
let margins[5] = margin_diode_tail_v
echo "margin_diode_tail_v = $&margin_diode_tail_v"
let margin_src_cn_v = @n.xchan.xbias.xsrc_cn.nsg13_lv_pmos[vds] - @n.xchan.xbias.xsrc_cn.nsg13_lv_pmos[vdss]
let margins[6] = margin_src_cn_v
echo "margin_src_cn_v = $&margin_src_cn_v"
let margin_diode_cn_v = @n.xchan.xbias.xdiode_cn.nsg13_lv_nmos[vds] - @n.xchan.xbias.xdiode_cn.nsg13_lv_nmos[vdss]
let margins[7] = margin_diode_cn_v
echo "margin_diode_cn_v = $&margin_diode_cn_v"
let margin_base_cn_v = @n.xchan.xbias.xbase_cn.nsg13_lv_nmos[vds] - @n.xchan.xbias.xbase_cn.nsg13_lv_nmos[vdss]
let margins[8] = margin_base_cn_v
echo "margin_base_cn_v = $&margin_base_cn_v"
let margin_ref_cp_v = @n.xchan.xbias.xref_cp.nsg13_lv_nmos[vds] - @n.xchan.xbias.xref_cp.nsg13_lv_nmos[vdss]
let margins[9] = margin_ref_cp_v
echo "margin_ref_cp_v = $&margin_ref_cp_v"
let margin_diode_cp_v = @n.xchan.xbias.xdiode_cp.nsg13_lv_pmos[vds] - @n.xchan.xbias.xdiode_cp.nsg13_lv_pmos[vdss]
let margins[10] = margin_diode_cp_v
echo "margin_diode_cp_v = $&margin_diode_cp_v"
let margin_src_l_v = @n.xchan.xbias.xsrc_l.nsg13_lv_pmos[vds] - @n.xchan.xbias.xsrc_l.nsg13_lv_pmos[vdss]
let margins[11] = margin_src_l_v
echo "margin_src_l_v = $&margin_src_l_v"
let margin_src_h_v = @n.xchan.xbias.xsrc_h.nsg13_lv_pmos[vds] - @n.xchan.xbias.xsrc_h.nsg13_lv_pmos[vdss]
let margins[12] = margin_src_h_v
echo "margin_src_h_v = $&margin_src_h_v"
let margin_trickle_v = @n.xchan.xbias.xtrickle.nsg13_lv_nmos[vds] - @n.xchan.xbias.xtrickle.nsg13_lv_nmos[vdss]
let margins[13] = margin_trickle_v
echo "margin_trickle_v = $&margin_trickle_v"
let margin_diode_t_v = @n.xchan.xbias.xdiode_t.nsg13_lv_pmos[vds] - @n.xchan.xbias.xdiode_t.nsg13_lv_pmos[vdss]
let margins[14] = margin_diode_t_v
echo "margin_diode_t_v = $&margin_diode_t_v"
let margin_tr_r_v = @n.xchan.xbias.xtr_r.nsg13_lv_pmos[vds] - @n.xchan.xbias.xtr_r.nsg13_lv_pmos[vdss]
let margins[15] = margin_tr_r_v
echo "margin_tr_r_v = $&margin_tr_r_v"
let margin_diode_r_v = @n.xchan.xbias.xdiode_r.nsg13_lv_nmos[vds] - @n.xchan.xbias.xdiode_r.nsg13_lv_nmos[vdss]
let margins[16] = margin_diode_r_v
echo "margin_diode_r_v = $&margin_diode_r_v"
let bias_margin_min_v = vecmin(margins)
echo "bias_margin_min_v = $&bias_margin_min_v"
.endc
.end
