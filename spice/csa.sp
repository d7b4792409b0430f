.subckt csa in out ota vref vfbk vkrum vbp vbns vcn vcp vbr pdb vdda vssa

* input pair and tail
xtail tail vbp vdda vdda sg13_lv_pmos w=38u l=2u ng=8 $ 40 times the tail diode, 9.5 uA, wide to keep saturation at 1.08 V
xin1 fold1 in tail tail sg13_lv_pmos w=20u l=0.25u ng=4 $ weak inversion at 5 uA for gm/id near 25, bulk on source for headroom, 0.25 um for less gate capacitance and induced gate noise at the input than 0.5 um, fingers of 5 um because wider single fingers fall outside the model's range
xin2 fold2 vref_pair tail tail sg13_lv_pmos w=20u l=0.25u ng=4 $ matches xin1

* reference filter
* the bypass shorts the filter in power-down, because the series device alone takes hundreds of us to
* charge the capacitor from a cold start. An nmos series device would leak tens of mV through its gate at ff.
xref_series vref_pair vssa vref vdda sg13_lv_pmos w=0.15u l=20u $ about 10 Mohm in triode at typical and 17 Mohm at slow_cold, gate on vssa so it is on at every corner
xref_cap vref_pair vssa cap_cmim w=26u l=26u $ about 1 pF, corner near 16 kHz, mim because a mos gate leaks through the series device
xref_bypass vref_pair pd_local vref vssa sg13_lv_nmos w=0.15u l=0.13u $ minimum size, keeps the injection on wake near 0.2 fC

* folding sinks and cascodes
xsink1 fold1 vbns vssa vssa sg13_lv_nmos w=4u l=16u $ 5.8 uA at gm/id near 5, strong inversion for noise, leaves about 1 uA in each branch
xsink2 fold2 vbns vssa vssa sg13_lv_nmos w=4u l=16u $ matches xsink1
xcasn1 ota vcn fold1 vssa sg13_lv_nmos w=2u l=0.5u $ 1 uA branch, low saturation voltage
xcasn2 mirror vcn fold2 vssa sg13_lv_nmos w=2u l=0.5u $ matches xcasn1

* low-voltage cascode mirror on top
xtop1 top1 mirror vdda vdda sg13_lv_pmos w=1.5u l=2.5u $ 1 uA at gm/id near 9, low gate voltage so the mirror node leaves xcasn2 its drain voltage at 1.08 V
xtop2 top2 mirror vdda vdda sg13_lv_pmos w=1.5u l=2.5u $ matches xtop1
xcasp1 ota vcp top1 vdda sg13_lv_pmos w=4u l=0.5u $ weak inversion for a saturation voltage near 4 kT/q
xcasp2 mirror vcp top2 vdda sg13_lv_pmos w=4u l=0.5u $ matches xcasp1

* feedback capacitor
xcf in out cap_cmim w=4.05u l=4.05u $ 25 fF drawn and about 19.6 fF effective on the drawn core at the fast corner with best-case MIM, because the krummenacher channel charge takes about 5 fF off the feedback; a smaller one bends the 30 ke- peak at fast

* krummenacher pair and tail
xkrum_out diode out ksrc vssa sg13_lv_nmos w=0.5u l=20u $ moderate inversion at 30 nA, kept short because its channel charge couples into the input
xkrum_fbk in vfbk ksrc vssa sg13_lv_nmos w=0.5u l=20u $ matches xkrum_out
xktail ksrc vkrum vssa vssa sg13_lv_nmos w=0.5u l=80u $ copy of the periphery master, 60 nA in strong inversion

* leakage compensation
xdiode diode diode vdda vdda sg13_lv_pmos w=0.2u l=12u $ strong inversion at 27 nA, short enough to leave the krummenacher drain 0.1 V at 1.08 V, small so the compensation device's induced gate noise stays low
xcomp in hold vdda vdda sg13_lv_pmos w=0.2u l=12u $ matches xdiode, strong inversion for low channel noise into the input
xseries filter_tap rgate hold vdda sg13_lv_pmos w=0.5u l=10u $ weak inversion, a twentieth of xreplica, about 150 Mohm for tau_c near 60 us at typical
xreplica rgate rgate diode vdda sg13_lv_pmos w=1u l=1u $ sets the gate of xseries one weak-inversion drop below diode
xrsink rgate vbr vssa vssa sg13_lv_nmos w=1u l=8u $ replica current, about 1.5 nA, long against drain-induced leakage at 85 C
xrcancel in vbr vssa vssa sg13_lv_nmos w=1u l=8u $ takes from the input what xrsink adds to the mirror
xfilter hold vdda cap_cmim w=16u l=16u $ about 400 fF, with the gate of xcomp the filter capacitance

* filter opening on wake
* the ota's wake transient lifts diode by up to 90 mV for a few us, and the filter would keep part of
* it as a baseline step that relaxes with tau_c. The filter is therefore opened on wake and closed again
* as settle ramps down on a copy of the folding sinks' bias, once vbns and the lines that follow it
* have come up. The two switches are equal, so the charge that one releases on turning off is taken
* back by the other.
xasleep diode pdb filter_tap vdda sg13_lv_pmos w=0.15u l=0.13u $ closes the filter in power-down, so the loop keeps the leakage compensated
xsettle diode settle filter_tap vdda sg13_lv_pmos w=0.15u l=0.13u $ matches xasleep, closes the filter once settle has fallen
xsettle_up settle pdb vdda vdda sg13_lv_pmos w=0.15u l=0.5u $ holds settle at vdda in power-down, long against off leakage at 85 C
xsettle_sink settle vbns vssa vssa sg13_lv_nmos w=0.15u l=80u $ about a fourteenth of the sink diode's density, tens of nA once vbns is up and a fraction of a nA in power-down
xsettle_cap settle vssa cap_cmim w=8.6u l=8.6u $ about 110 fF, keeps the filter open a few us after vbns has settled

* bias line decoupling
xdecap_bp vdda vbp vdda vdda sg13_lv_pmos w=10u l=10u ng=2 $ about 1 pF, filters the tail diode's noise above 1 MHz
xdecap_bns vssa vbns vssa vssa sg13_lv_nmos w=10u l=10u ng=2 $ about 1 pF, filters the sink diode's noise above 1 MHz
xdecap_cn vssa vcn vssa vssa sg13_lv_nmos w=5u l=10u $ about 0.5 pF on the cascode gate
xdecap_br vssa vbr vssa vssa sg13_lv_nmos w=5u l=10u $ about 0.5 pF, quiets the replica sinks

* power-down damping
* the damping resistor ends on a capacitor rather than on vfbk, so the trickle ota delivers no dc
* current and holds in at vref. A dc path would leave in about 35 mV off vref, which comes back
* through cf on wake as tens of ke- and saturates the krummenacher pair.
xdamp out pdb damp damp sg13_lv_pmos w=0.15u l=16u $ 1.7 to 3.4 Mohm in triode, sets the power-down crossover at 60 to 120 kHz; bulk on damp in a well of its own, so that no body effect raises it with the supply
xdamp_cap damp vssa cap_cmim w=40u l=40u $ about 2.4 pF, puts the zero with xdamp well below the power-down crossover against the drawn core's folding-node wiring, mim because a mos gate leaks nanoamps here
xdamp_pre damp pdb vfbk vssa sg13_lv_nmos w=0.15u l=0.13u $ holds the capacitor near the baseline while enabled, minimum size
xdamp_pre_p damp pd_local vfbk vdda sg13_lv_pmos w=0.15u l=0.13u $ pmos half of the gate, passes vfbk at 1.08 V
xinv_p pd_local pdb vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ local inverse of pdb for the pmos half
xinv_n pd_local pdb vssa vssa sg13_lv_nmos w=0.15u l=0.13u $ local inverse of pdb

.ends csa
