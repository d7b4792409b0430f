preamplifier and bias nodes in power-down, their steady levels and how fast they reach them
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

* pd rises at 10 us, or is high from the start (asleep = 1) for the steady power-down state
.param asleep = 0
vpd_src pd_source 0 pwl(0 {asleep*vddd} 10u {asleep*vddd} 10.001u {vddd})

* breakpoints every 5 ns across the rise of pd
vbound bound 0 pulse(0 1m 9.99u 5n 5n 5n 20n 50)
rbound bound 0 1k

.options method=gear
.control
set wr_singlescale
set wr_vecnames
op
wrdata pd_enabled.txt v(xchan.xcsa.hold) v(xchan.xcsa.diode) v(xchan.xcsa.rgate) v(xchan.out) v(in) v(xchan.xcsa.ksrc) v(xchan.xcsa.damp) v(xchan.xcsa.settle) v(xchan.xcsa.vref_pair) v(xchan.xcsa.fold1) v(xchan.xcsa.fold2) v(xchan.xcsa.mirror) v(xchan.xcsa.tail) v(xchan.vbp) v(xchan.vbns) v(xchan.vcn) v(xchan.vcp) v(xchan.vbr) v(xchan.xbias.nstack_tail1) v(xchan.xbias.nstack_tail3)

alterparam asleep = 1
reset
op
wrdata pd_steady.txt v(xchan.xcsa.hold) v(xchan.xcsa.diode) v(xchan.xcsa.rgate) v(xchan.out) v(in) v(xchan.xcsa.ksrc) v(xchan.xcsa.damp) v(xchan.xcsa.settle) v(xchan.xcsa.vref_pair) v(xchan.xcsa.fold1) v(xchan.xcsa.fold2) v(xchan.xcsa.mirror) v(xchan.xcsa.tail) v(xchan.vbp) v(xchan.vbns) v(xchan.vcn) v(xchan.vcp) v(xchan.vbr) v(xchan.xbias.nstack_tail1) v(xchan.xbias.nstack_tail3)

alterparam asleep = 0
reset
save v(xchan.xcsa.hold) v(xchan.xcsa.diode) v(xchan.xcsa.rgate) v(xchan.out) v(in) v(xchan.xcsa.ksrc) v(xchan.xcsa.damp) v(xchan.xcsa.settle) v(xchan.xcsa.vref_pair) v(xchan.xcsa.fold1) v(xchan.xcsa.fold2) v(xchan.xcsa.mirror) v(xchan.xcsa.tail) v(xchan.vbp) v(xchan.vbns) v(xchan.vcn) v(xchan.vcp) v(xchan.vbr) v(xchan.xbias.nstack_tail1) v(xchan.xbias.nstack_tail3)
tran 100n 4m 0 1u
wrdata pd_transient.txt v(xchan.xcsa.hold) v(xchan.xcsa.diode) v(xchan.xcsa.rgate) v(xchan.out) v(in) v(xchan.xcsa.ksrc) v(xchan.xcsa.damp) v(xchan.xcsa.settle) v(xchan.xcsa.vref_pair) v(xchan.xcsa.fold1) v(xchan.xcsa.fold2) v(xchan.xcsa.mirror) v(xchan.xcsa.tail) v(xchan.vbp) v(xchan.vbns) v(xchan.vcn) v(xchan.vcp) v(xchan.vbr) v(xchan.xbias.nstack_tail1) v(xchan.xbias.nstack_tail3)
.endc
.end
