test capacitor, charge per volt of the test line
.include ../spice/testcap.sp
.include fixtures/periphery.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* test line from the periphery, a 0.5 V step
vline line_src 0 pwl(0 0.2 100n 0.2 105n 0.7)
xline line_src vtest line

* enable from a kit cell
ven en_n 0 0
xen test_en en_n vddd 0 sg13g2_inv_1

* preamplifier input held at its operating level, the source current is the injected charge
vinput in 0 0.55
xdut vtest in test_en vddd 0 0 testcap

.options method=gear

.control
tran 0.1n 400n
meas tran line_low find v(vtest) at=95n
meas tran line_high find v(vtest) at=395n
meas tran charge integ i(vinput) from=95n to=395n
let c_inj = abs(charge)/(line_high - line_low)*1e15
echo "c_inj_ff = $&c_inj"
.endc
.end
