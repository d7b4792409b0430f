.subckt testcap vtest inj test_en vddd vssd vssa
* enable, inverted locally
xinvp test_en_b test_en vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xinvn test_en_b test_en vssd vssa sg13_lv_nmos w=0.3u l=0.13u $ body on vssa, because every nmos shares the one substrate

* transmission gate at vddd
* The line swings 0.2 to 0.7 V at the slow corner, where an NMOS alone stops near 0.43 V,
* so both halves are needed.
xgatep vtest test_en_b plate vddd sg13_lv_pmos w=1u l=0.13u
xgaten vtest test_en plate vssa sg13_lv_nmos w=0.5u l=0.13u

* plate held at ground when disabled
xclamp plate test_en_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* 8.0 fF with the fringe term (1.5 fF/um2 and 0.04 fF/um)
xctest inj plate cap_cmim w=2.26u l=2.26u
.ends testcap
