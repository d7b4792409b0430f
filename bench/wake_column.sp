wake-up of a pixel at the foot of a column, after 1 ms of power-down and from the steady power-down state
.include ../spice/channel.sp
.include ../spice/csa.sp
.include ../spice/bias.sp
.include ../spice/disc.sp
.include ../spice/trimdac.sp
.include ../spice/testcap.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include fixtures/periphery.sp
.include fixtures/supplies.sp
.include fixtures/column.sp
.include fixtures/logic.sp
.include fixtures/idle.sp

* 20 us enabled, then asleep in power-down for 1 ms, then awake
* the steady run starts from the operating point with pd high (awake = vddd) and wakes at 21 us
* the reference run holds pd low (sleep = 0) and sees the same photons from 3 us
.param asleep = 1m
.csparam asleep_time = {asleep}
.csparam supply = {vddd}
.csparam line_resistance = {column_rsource}
.csparam line_pixels = {column_pixels}
* timed = 0 leaves out the wake after 1 ms, for quicker runs from the steady state alone
.param timed = 1
.csparam timed_run = {timed}
.param awake = 0 sleep = 1 first = {asleep + 21u}
vpd_src pd_source 0 pwl(0 {awake} 20u {awake} 20.001u {sleep*vddd} {asleep + 20u} {sleep*vddd} {asleep + 20.001u} 0)

* 10 ke- photons every 2 us from 1 us after pd falls
iphoton 0 in pulse(0 {10000*1.602e-19/5n} {first} 1n 1n 4n 2u 20)

* breakpoints every 5 ns across each change of pd, as in the wake bench
.param wake_bound = {asleep + 19.99u}
vbound_sleep bound_sleep 0 pulse(0 1m 19.99u 5n 5n 5n 20n 50)
rbound_sleep bound_sleep 0 1k
vbound_wake bound_wake 0 pulse(0 1m {wake_bound} 5n 5n 5n 20n 100)
rbound_wake bound_wake 0 1k

* reset, then one exposure through the whole run
vrst_src rst_source 0 pwl(0 {vddd} 50n {vddd} 51n 0 300n 0 301n {vddd})
vshutter_src shutter_source 0 pwl(0 0 1u 0 1.001u {vddd})
vclk_src clk_source 0 0
vdin_src din_source 0 0
vload_src load_source 0 0

.options method=gear
.control
save v(xchan.out) v(counted) v(vfbk) i(v.xcolumn.vsense) v(xchan.xcsa.damp)
op
let baseline = v(xchan.out)
let low = baseline - 6000 * 8u
let high = baseline - 16000 * 8u
alterparam thl = $&low
alterparam thh = $&high
echo "baseline_v = $&baseline"
echo "column_rsource_ohm = $&line_resistance"
echo "column_pixels = $&line_pixels"
let asleep_wake = asleep_time + 20u
set asleep_wake = "$&asleep_wake"
set supply = "$&supply"
set wr_singlescale
set wr_vecnames

* reference, enabled throughout
* every figure is kept in a string variable, because each analysis starts a plot of its own
alterparam sleep = 0
alterparam first = 3u
reset
tran 1n 44u 0 100n
wrdata wake_column_reference.txt v(xchan.out) v(counted) v(vfbk)
meas tran vfbk_enabled avg v(vfbk) from=2u to=3u
set vfbk_enabled = "$&vfbk_enabled"
meas tran reference_5 find v(xchan.out) at=6.95u
set reference_5 = "$&reference_5"
meas tran reference_9 find v(xchan.out) at=10.95u
set reference_9 = "$&reference_9"
meas tran reference_19 find v(xchan.out) at=20.95u
set reference_19 = "$&reference_19"
meas tran reference_39 find v(xchan.out) at=40.95u
set reference_39 = "$&reference_39"

* wake after 1 ms, then from the steady power-down state
if timed_run = 1
  set runs = ( 1 2 )
else
  set runs = ( 2 )
end
foreach run $runs
  if $run = 1
    set wake = $asleep_wake
    set waves = wake_column.txt
    set prefix = ""
  else
    set wake = 21u
    alterparam awake = $supply
    alterparam asleep = 1u
    alterparam wake_bound = 20.99u
    set waves = wake_column_steady.txt
    set prefix = steady_
  end
  let first_photon = $wake + 1u
  let stop = $wake + 42u
  let from = $wake - 10n
  set first_photon = "$&first_photon"
  set stop = "$&stop"
  set from = "$&from"
  alterparam sleep = 1
  alterparam first = $first_photon
  reset
  tran 1n $stop 0 100n
  wrdata $waves v(xchan.out) v(counted) v(vfbk)

  * vfbk against its enabled level, at the end of power-down and at its largest after wake
  meas tran vfbk_asleep find v(vfbk) at=$from
  meas tran vfbk_low min v(vfbk) from=$wake to=$stop
  meas tran vfbk_high max v(vfbk) from=$wake to=$stop
  let asleep_mv = (vfbk_asleep - $vfbk_enabled) * 1e3
  let step_mv = (vfbk_high - $vfbk_enabled) * 1e3
  if abs(vfbk_low - $vfbk_enabled) > abs(vfbk_high - $vfbk_enabled)
    let step_mv = (vfbk_low - $vfbk_enabled) * 1e3
  end
  echo "{$prefix}vfbk_asleep_mv = $&asleep_mv"
  echo "{$prefix}vfbk_step_mv = $&step_mv"

  * baseline against the reference 50 ns before photons 3, 5, 10 and 20 (5, 9, 19 and 39 us after wake)
  let when = $wake + 5u - 50n
  meas tran level find v(xchan.out) at=$&when
  let offset_mv = (level - $reference_5) * 1e3
  echo "{$prefix}offset_5us_mv = $&offset_mv"
  let when = $wake + 9u - 50n
  meas tran level find v(xchan.out) at=$&when
  let offset_mv = (level - $reference_9) * 1e3
  echo "{$prefix}offset_9us_mv = $&offset_mv"
  let when = $wake + 19u - 50n
  meas tran level find v(xchan.out) at=$&when
  let offset_mv = (level - $reference_19) * 1e3
  echo "{$prefix}offset_19us_mv = $&offset_mv"
  let when = $wake + 39u - 50n
  meas tran level find v(xchan.out) at=$&when
  let offset_mv = (level - $reference_39) * 1e3
  echo "{$prefix}offset_39us_mv = $&offset_mv"
end

* charge that the pixel alone puts on vfbk on wake from the steady power-down state, from 10 ns
* before wake to 50 ns before the first photon; on its own line the transfer ends within tens of ns
alterparam column_pixels = 1
reset
tran 1n 22u 0 100n
meas tran drawn integ i(v.xcolumn.vsense) from=20.99u to=21.95u
let charge_fc = -drawn * 1e15
echo "wake_charge_fc = $&charge_fc"
meas tran damp_asleep find v(xchan.xcsa.damp) at=20.99u
meas tran vfbk_asleep find v(vfbk) at=20.99u
let precharge_mv = (damp_asleep - vfbk_asleep) * 1e3
echo "damp_precharge_mv = $&precharge_mv"
.endc
.end
