test capacitor enable, plate against line
.include ../spice/testcap.sp
.include fixtures/periphery.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* test line from the periphery
vline line_src 0 pwl(0 0.2 10n 0.2 15n 0.7)
xline line_src vtest line

* enable from a kit cell
ven en_n 0 0
xen test_en en_n vddd 0 sg13g2_inv_1

* preamplifier input held near its operating level
vin in 0 0.6
xdut vtest in test_en vddd 0 0 testcap

.control
tran 0.1n 200n
meas tran line_v find v(vtest) at=150n
meas tran plate_v find v(xdut.plate) at=150n
let shortfall_e = 8e-15*(line_v - plate_v)/1.602e-19
echo "plate_shortfall_e = $&shortfall_e"
.endc
.end
