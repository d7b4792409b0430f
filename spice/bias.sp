.subckt bias vbn vkrum vtrim pd vbp vbns vcn vcp vbr ibd_l ibd_h vtg pdd pdb vdda vssa

* power-down buffer
xinv1_p pdb pd vdda vdda sg13_lv_pmos w=0.5u l=0.13u $ minimum inverter, only drives switch gates
xinv1_n pdb pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
xinv2_p pdd pdb vdda vdda sg13_lv_pmos w=1u l=0.13u $ drives pdd to both discriminators and the local switches
xinv2_n pdd pdb vssa vssa sg13_lv_nmos w=0.5u l=0.13u $ drives pdd to both discriminators and the local switches

* reference diode from vbn
xref_p nref_p vbn vssa vssa sg13_lv_nmos w=0.5u l=4u $ half of the 1u/4u periphery master, 0.5 uA
xsw_p vbpr pdb nref_p vssa sg13_lv_nmos w=0.5u l=0.13u $ power-down switch, minimum length, nmos because vbpr sits near 0.55 V at 1.08 V
xdiode_p vbpr vbpr vdda vdda sg13_lv_pmos w=2u l=2u $ 0.5 uA reference for the sink, cascode and discriminator sources

* sink diode
xsrc_n nsrc_n vbpr vdda vdda sg13_lv_pmos w=2u l=2u $ one tail unit, 0.5 uA
xsw_n nsrc_n pdd vbns vdda sg13_lv_pmos w=0.5u l=0.13u $ power-down switch, minimum length
xdiode_n vbns vbns vssa vssa sg13_lv_nmos w=0.4u l=16u $ a tenth of each folding sink

* tail diode from the sink gate
* the tail is mirrored from vbns so that on wake it rises with the folding sinks. A tail that
* outruns the sinks floats the folding nodes and pumps the input through the pair's gate.
xcopy_tail vbp vbns nstack_tail vssa sg13_lv_nmos w=0.4u l=16u $ two units of the sink diode in series, 0.25 uA with its ratio kept at every corner
xstack_tail nstack_tail vbns nsw_tail vssa sg13_lv_nmos w=0.4u l=16u $ lower unit of the pair
xsw_tail nsw_tail pdb vssa vssa sg13_lv_nmos w=0.5u l=0.13u $ power-down switch at the foot, so its leakage is stacked under the long units and not copied 38 times
xdiode_tail vbp vbp vdda vdda sg13_lv_pmos w=1u l=2u $ half a unit of the preamplifier tail, 38 to 1

* nmos cascode gate
xsrc_cn nsrc_cn vbpr vdda vdda sg13_lv_pmos w=1u l=2u $ half a tail unit, 0.25 uA
xsw_cn nsrc_cn pdd vcn vdda sg13_lv_pmos w=0.5u l=0.13u $ power-down switch, minimum length
xdiode_cn vcn vcn ncn vssa sg13_lv_nmos w=0.5u l=10u $ replica of the cascode at a denser current
xbase_cn ncn ncn vssa vssa sg13_lv_nmos w=1u l=2u $ lifts vcn so the folding nodes sit near 0.3 V

* pmos cascode gate
xref_cp nref_cp vbn vssa vssa sg13_lv_nmos w=0.5u l=8u $ a quarter of the master, 0.25 uA
xsw_cp vcp pdb nref_cp vssa sg13_lv_nmos w=0.5u l=0.13u $ power-down switch, minimum length, nmos because vcp sits near 0.4 V at 1.08 V
xdiode_cp vcp vcp nhead_cp vdda sg13_lv_pmos w=0.5u l=8u $ vcp about 0.65 V below vdda, keeps the top pair and its cascodes saturated
xhead_cp nhead_cp pdd vdda vdda sg13_lv_pmos w=1u l=0.13u $ power-down switch, minimum length, wide for a small drop
xdown_cp vcp pdd vssa vssa sg13_lv_nmos w=0.3u l=0.13u $ closes the pmos cascodes in power-down

* discriminator bias currents
xsrc_l nsrc_l vbpr vdda vdda sg13_lv_pmos w=2u l=2u $ one tail unit, 0.5 uA
xsw_l nsrc_l pdd ibd_l vdda sg13_lv_pmos w=0.5u l=0.13u $ power-down switch, minimum length
xsrc_h nsrc_h vbpr vdda vdda sg13_lv_pmos w=2u l=2u $ one tail unit, 0.5 uA
xsw_h nsrc_h pdd ibd_h vdda sg13_lv_pmos w=0.5u l=0.13u $ power-down switch, minimum length

* trickle reference, always on
xtrickle ntrickle vkrum vssa vssa sg13_lv_nmos w=0.15u l=160u $ narrow, long copy of the krummenacher master, about 10 nA
xdiode_t ntrickle ntrickle vdda vdda sg13_lv_pmos w=2u l=8u $ weak inversion diode for the trickle mirrors, long so drain voltage barely moves the copies
xtr_r vbr ntrickle vdda vdda sg13_lv_pmos w=0.3u l=8u $ about 1.5 nA for the filter replica, same length as the trickle diode so every trickle tracks
xdiode_r vbr vbr vssa vssa sg13_lv_nmos w=1u l=8u $ matches the preamplifier replica sinks, long against drain-induced leakage at 85 C
xtr_n vbns ntrickle vdda vdda sg13_lv_pmos w=0.3u l=8u $ about 1.5 nA, sinks at twice the pair current in power-down
xtr_cn vcn ntrickle vdda vdda sg13_lv_pmos w=0.5u l=8u $ about 2.5 nA, keeps the folding nodes clear of the pair in power-down
xtr_p vbp vbr vssa vssa sg13_lv_nmos w=0.3u l=32u $ about 0.15 nA, 6 nA of tail in power-down, weak because drain-induced leakage multiplies it at the fast corner

* trim gate copy
* vtg stays on vtrim in power-down, because the array's trim gates would take tens of us to
* recharge from the periphery master. The discriminators cut the dac current themselves.
xpass_tg vtrim vdda vtg vssa sg13_lv_nmos w=0.5u l=0.13u $ always on, minimum length, vtrim sits well below vdda
.ends bias
