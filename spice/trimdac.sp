.subckt trimdac out b0 b1 b2 b3 b4 vtg vssa

* each unit is its own device so that it draws its own mismatch; the bit
* switches scale with the bit current and also act as cascodes for the units

* bit 0
xs0 out b0 n0 vssa sg13_lv_nmos w=0.15u l=0.13u $ 1 unit at the same current density
xu0_0 n0 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage

* bit 1
xs1 out b1 n1 vssa sg13_lv_nmos w=0.3u l=0.13u $ 2 units at the same current density
xu1_0 n1 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu1_1 n1 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage

* bit 2
xs2 out b2 n2 vssa sg13_lv_nmos w=0.6u l=0.13u $ 4 units at the same current density
xu2_0 n2 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu2_1 n2 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu2_2 n2 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu2_3 n2 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage

* bit 3
xs3 out b3 n3 vssa sg13_lv_nmos w=1.2u l=0.13u $ 8 units at the same current density
xu3_0 n3 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu3_1 n3 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu3_2 n3 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu3_3 n3 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu3_4 n3 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu3_5 n3 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu3_6 n3 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu3_7 n3 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage

* bit 4
xs4 out b4 n4 vssa sg13_lv_nmos w=2.4u l=0.13u ng=2 $ 16 units at the same current density
xu4_0 n4 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu4_1 n4 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu4_2 n4 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu4_3 n4 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu4_4 n4 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu4_5 n4 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu4_6 n4 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu4_7 n4 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu4_8 n4 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu4_9 n4 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu4_10 n4 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu4_11 n4 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu4_12 n4 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu4_13 n4 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu4_14 n4 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage
xu4_15 n4 vtg vssa vssa sg13_lv_nmos w=0.5u l=6u $ unit, long against drain voltage

* estimated wire loads
* the bit lines cross the analog area from the logic's latches, so their loads are taken to vssa
cw_out out vssa 3f $ 20 um along the bit switches to the summing node
cw_vtg vtg vssa 6f $ 40 um comb over the 31 units
cw_b0 b0 vssa 12f $ 80 um from the logic
cw_b1 b1 vssa 12f $ 80 um from the logic
cw_b2 b2 vssa 12f $ 80 um from the logic
cw_b3 b3 vssa 12f $ 80 um from the logic
cw_b4 b4 vssa 12f $ 80 um from the logic
.ends trimdac
