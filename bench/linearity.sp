pixel peak-amplitude linearity from 1 to 30 ke-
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

* photon from the sensor, 5 ns of charge
.param charge=1000
iphoton 0 in pulse(0 {charge*1.602e-19/5n} 100n 1n 1n 4n 1)

.options method=gear
.save v(xchan.out)

.control
set wr_singlescale
set wr_vecnames
let charges = vector(8)
let charges[0] = 1000
let charges[1] = 2000
let charges[2] = 5000
let charges[3] = 10000
let charges[4] = 15000
let charges[5] = 20000
let charges[6] = 25000
let charges[7] = 30000
let peaks = vector(8)
let rise_store = vector(2)
let gain_store = vector(2)
let index = 0
while index < 8
  let q = charges[index]
  alterparam charge = $&q
  reset
* the output passes 90 % of its peak within 55 ns of the photon at every corner, and the
* run ends 250 ns after the photon
  tran 0.1n 350n 0 0.2n
  wrdata pulse{$&index}.txt v(xchan.out)
  meas tran base avg v(xchan.out) from=50n to=99n
  meas tran low min v(xchan.out) from=100n to=350n
  let peaks[index] = base - low
  if index = 1
    let v10 = base - 0.1*(base - low)
    let v90 = base - 0.9*(base - low)
    meas tran t10 when v(xchan.out)=v10 fall=1 from=100n
    meas tran t90 when v(xchan.out)=v90 fall=1 from=100n
    let rise_store[0] = (t90 - t10)*1e9
    let gain_store[0] = (base - low)/2*1e3
  end
  let index = index + 1
end

* least-squares line through the peaks
let mean_q = mean(charges)
let mean_p = mean(peaks)
let slope = mean((charges - mean_q)*(peaks - mean_p))/mean((charges - mean_q)^2)
let offset = mean_p - slope*mean_q
let residual = peaks - (slope*charges + offset)
let full_scale = slope*30000 + offset
let inl = 100*vecmax(abs(residual))/full_scale
let gain_mv_per_ke = gain_store[0]
let rise_ns = rise_store[0]
echo "inl_pct = $&inl"
echo "gain_mv_per_ke = $&gain_mv_per_ke"
echo "rise_ns = $&rise_ns"
let peak_30ke_mv = peaks[7]*1e3
echo "peak_30ke_mv = $&peak_30ke_mv"
.endc

.end
