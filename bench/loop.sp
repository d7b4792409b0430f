preamplifier loop phase margin, sensor and discriminators attached
.include ../spice/csa.sp
.include ../spice/bias.sp
.include ../spice/disc.sp
.include ../spice/trimdac.sp
.include ../spice/testcap.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include fixtures/periphery.sp
.include fixtures/supplies.sp
.include fixtures/idle.sp

* the channel's own wiring, with the preamplifier loop broken at the ota output
xperiphery vbn vkrum vtrim vref vfbk periphery_supply periphery
xline_thl thl_source vthl line
xline_thh thh_source vthh line
xline_test test_source vtest line
csensor in 0 100f
ileak 0 in 5n
xdrive_test test_en test_en_source vddd 0 sg13g2_buf_1
xdrive_tl4 tl4 tl4_source vddd 0 sg13g2_buf_1
xdrive_th4 th4 th4_source vddd 0 sg13g2_buf_1

xbias vbn vkrum vtrim pd vbp vbns vcn vcp vbr ibd_l ibd_h vtg pdd pdb vdda 0 bias
xcsa in out ota vref vfbk vkrum vbp vbns vcn vcp vbr pdb vdda 0 csa
cin_wire in 0 20f
cout_wire out 0 10f
xtestcap vtest in test_en vddd 0 0 testcap
xdisc_l out vthl ibd_l pdd itrim_l disc_l vdda 0 vddd 0 disc
xtrim_l itrim_l 0 0 0 0 tl4 vtg 0 trimdac
xdisc_h out vthh ibd_h pdd itrim_h disc_h vdda 0 vddd 0 disc
xtrim_h itrim_h 0 0 0 0 th4 vtg 0 trimdac
xload_l disc_l_logic disc_l vddd 0 sg13g2_buf_1
xload_h disc_h_logic disc_h vddd 0 sg13g2_buf_1

* power-down level set per run
.param pdlevel=0
vpd_src pd_source 0 {pdlevel*vddd}
xpd_driver pd pd_source vddd 0 sg13g2_buf_1

* gmin is stepped down by 5 rather than 10 at a time, with up to 500 iterations a step, because at
* ss, 1.32 V and 0 C the default steps, and source stepping after them, do not find the enabled
* operating point (design failure note on the loop bench's operating point)
.options gminfactor=5 itl1=500

* tian's double injection
* a loop whose gain stays below unity from 1 kHz up is printed with 180 degrees, because it has no crossover to measure
vinject out ota dc 0 ac 0
iinject 0 ota dc 0 ac 0

.options method=gear

.control
let margins = vector(2)
let level = 0
while level < 2
  alterparam pdlevel = $&level
  reset
  alter vinject acmag=1
  alter iinject acmag=0
  ac dec 40 1k 10g
  let tv = -v(ota)/v(out)
  set voltage_plot = $curplot
  alter vinject acmag=0
  alter iinject acmag=1
  ac dec 40 1k 10g
  let forward = -i(vinject)
  let ti = (1 - forward)/forward
  let tvoltage = {$voltage_plot}.tv
  let tloop = (tvoltage*ti - 1)/(tvoltage + ti + 2)
  let tdb = db(tloop)
  let tphase = 180/pi*cph(tloop)
  let low_gain = tdb[0]
  if low_gain > 0
    meas ac crossover when tdb=0 fall=1
    meas ac phase_at find tphase at=crossover
    * cph unwraps over the sweep, so the phase is brought back into one turn first
    let phase_turn = phase_at - 360*ceil(phase_at/360)
    let margins[level] = 180 + phase_turn
  else
    let margins[level] = 180
  end
  let level = level + 1
end
let pm_on_deg = margins[0]
let pm_pd_deg = margins[1]
let pm_deg = min(pm_on_deg, pm_pd_deg)
echo "pm_on_deg = $&pm_on_deg"
echo "pm_pd_deg = $&pm_pd_deg"
echo "pm_deg = $&pm_deg"
.endc

.end
