discriminator saturation margins 2 mV either side of the threshold, at mid-code
.include ../spice/disc.sp
.include ../spice/trimdac.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vfbk=0.72 thl=0.039 iunit=12.1n ibias=0.5u

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* input at the low threshold, xdl 2 mV above it and xdh 2 mV below it
vin in 0 {vfbk-thl}
vthl thl 0 {vfbk-thl-2m}
vthh thh 0 {vfbk-thl+2m}

* bias and trim gate as in the delay bench, settled
iibl 0 ibias_l {ibias}
iibh 0 ibias_h {ibias}
ivtrim 0 vtrim {8*iunit}
xvtrim vtrim vtrim 0 0 sg13_lv_nmos w=4u l=6u ng=8

* enabled, code 16
vpd pdd 0 0
vset set 0 {vddd}
vclr clr 0 0
xb0 b0 set vddd 0 sg13g2_inv_1
xb1 b1 set vddd 0 sg13g2_inv_1
xb2 b2 set vddd 0 sg13g2_inv_1
xb3 b3 set vddd 0 sg13g2_inv_1
xb4 b4 clr vddd 0 sg13g2_inv_1

xdl in thl ibias_l pdd trim_l disc_l vdda 0 vddd 0 disc
xtl trim_l b0 b1 b2 b3 b4 vtrim 0 trimdac
xdh in thh ibias_h pdd trim_h disc_h vdda 0 vddd 0 disc
xth trim_h b0 b1 b2 b3 b4 vtrim 0 trimdac

* logic input cells
xload_l disc_l_logic disc_l vddd 0 sg13g2_buf_1
xload_h disc_h_logic disc_h vddd 0 sg13g2_buf_1

.options method=gear

* margin is psp's vds - vdss (vsat), positive when saturated for either polarity. The tail, the bias
* copies, the trim offset source and the pair's diode side must hold 50 mV. xm2 and xm4 end on the
* summing node and xm5l, xm6l and xmh on nodes that swing to a rail once the comparator has decided,
* so they are printed for reference only, and the switches (xm5, xm6, xmf, xmhs, xen) are left out.
* xmb, xpr and xm3 are diode-connected: a diode's drain follows its own gate and never swings, so it
* is held to a margin of 0 and not 50 mV. In weak inversion psp's vdss is close to 4 kT/q, the drain
* voltage above which the channel current no longer depends on it, so the same figure serves.
.control
op
let margin_min = 1
let diode_min = 1
foreach side dl dh
  foreach device mt mr m1
    let margin = @n.x{$side}.x{$device}.nsg13_lv_nmos[vsat]
    echo "disc_margin_{$side}_{$device}_v = $&margin"
    let margin_min = min(margin_min, margin)
  end
  let margin = @n.x{$side}.xpf.nsg13_lv_pmos[vsat]
  echo "disc_margin_{$side}_pf_v = $&margin"
  let margin_min = min(margin_min, margin)
  foreach device m2 m5l m6l mh
    let margin = @n.x{$side}.x{$device}.nsg13_lv_nmos[vsat]
    echo "disc_state_margin_{$side}_{$device}_v = $&margin"
  end
  let margin = @n.x{$side}.xm4.nsg13_lv_pmos[vsat]
  echo "disc_state_margin_{$side}_m4_v = $&margin"
  let margin = @n.x{$side}.xmb.nsg13_lv_nmos[vsat]
  echo "disc_diode_margin_{$side}_mb_v = $&margin"
  let diode_min = min(diode_min, margin)
  foreach device pr m3
    let margin = @n.x{$side}.x{$device}.nsg13_lv_pmos[vsat]
    echo "disc_diode_margin_{$side}_{$device}_v = $&margin"
    let diode_min = min(diode_min, margin)
  end
end
echo "disc_margin_min_v = $&margin_min"
echo "disc_diode_margin_min_v = $&diode_min"
let out_l = v(disc_l)
let out_h = v(disc_h)
echo "disc_out_l_v = $&out_l"
echo "disc_out_h_v = $&out_h"
.endc

.end
