Laupix preamplifier and bias supply current, enabled and powered down

.include ../spice/csa.sp
.include ../spice/bias.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vperiph periph 0 {vdd}

* periphery masters and lines
ibn periph master_bn 1u
xmaster_bn master_bn master_bn 0 0 sg13_lv_nmos w=1u l=4u
rbn master_bn vbn 10k
cbn vbn 0 1p
ikrum periph master_krum 60n
xmaster_krum master_krum master_krum 0 0 sg13_lv_nmos w=0.5u l=80u
rkrum master_krum vkrum 10k
ckrum vkrum 0 1p
* trim master at 20 nA until the discriminator's own unit is fixed
itrim periph master_trim 20n
xmaster_trim master_trim master_trim 0 0 sg13_lv_nmos w=1u l=4u
rtrim master_trim vtrim 10k
ctrim vtrim 0 1p
vref_src ref_src 0 0.55
rref ref_src vref 10k
cref vref 0 1p
vfbk_src fbk_src 0 0.72
rfbk fbk_src vfbk 10k
cfbk vfbk 0 1p

* sensor
csensor in 0 100f
ileak 0 in 5n

* two discriminator inputs, estimated until the discriminator is drawn
cdisc out 0 20f

* discriminator bias masters
xdisc_l ibd_l ibd_l 0 0 sg13_lv_nmos w=1u l=4u
xdisc_h ibd_h ibd_h 0 0 sg13_lv_nmos w=1u l=4u
cvtg vtg 0 10f

* power-down rises at 5 us
vpd_src pd_src 0 pulse(0 {vddd} 5u 1n 1n 1 2)

* breakpoints every 5 ns across the rise of pd, so that no step spans the switching of the
* power-down devices
vbound bound 0 pulse(0 1m 4.99u 5n 5n 5n 20n 50)
rbound bound 0 1k

xpd_driver pd pd_src vddd 0 sg13g2_buf_1

xcsa in out out vref vfbk vkrum vbp vbns vcn vcp vbr pdb vdda 0 csa
cin_wire in 0 20f
cout_wire out 0 10f
xbias vbn vkrum vtrim pd vbp vbns vcn vcp vbr ibd_l ibd_h vtg pdd pdb vdda 0 bias

* the default reltol of 1e-3 stopped the run 74 ns after the rise of pd at the crossing of the
* slow process with the best passives, with steps of a few ns
.options method=gear reltol=1e-4
.save i(vdda)

* the power-down window starts 150 us after pd rises, because the decoupled bias lines relax with tens of us at trickle currents
.control
tran 10n 205u 0 100n
let idd = -i(vdda)
meas tran idd_on avg idd from=2u to=4.9u
meas tran idd_pd avg idd from=155u to=205u
let idd_on_ua = idd_on*1e6
let idd_pd_na = idd_pd*1e9
echo "idd_on_ua = $&idd_on_ua"
echo "idd_pd_na = $&idd_pd_na"
.endc

.end
