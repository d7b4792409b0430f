.subckt bias vbn vkrum vtrim pd vbp vbns vcn vcp vbr ibd_l ibd_h vtg pdd pdb vdda vssa

* power-down buffer
xinv1_p pdb pd vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter, only drives switch gates
xinv1_n pdb pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
xinv2_p pdd pdb vdda vdda sg13_lv_pmos w=1u l=0.13u $ drives pdd to both discriminators and the local switches
xinv2_n pdd pdb vssa vssa sg13_lv_nmos w=0.3u l=0.13u $ drives pdd to both discriminators and the local switches

* reference diode from vbn
xref_p nref_p vbn vssa vssa sg13_lv_nmos w=0.5u l=4u $ half of the 1u/4u periphery master, 0.5 uA
xsw_p vbpr pdb nsw_p vssa sg13_lv_nmos w=0.5u l=0.13u $ power-down switch, minimum length, nmos because vbpr sits near 0.55 V at 1.08 V
xsw2_p nsw_p pdb nref_p vssa sg13_lv_nmos w=0.5u l=0.13u $ second switch in series against off leakage
xdiode_p vbpr vbpr vdda vdda sg13_lv_pmos w=2u l=2u $ 0.5 uA reference for the sink, cascode and discriminator sources
xup_p vbpr pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ power-down pull-up, minimum size, turns the sources fully off so their leakage is not copied into the sinks

* sink diode
xsrc_n nsrc_n vbpr vdda vdda sg13_lv_pmos w=2u l=2u $ one tail unit, 0.5 uA
xsw_n nsrc_n pdd vbns vdda sg13_lv_pmos w=0.5u l=0.13u $ power-down switch, minimum length
xdiode_n vbns vbns vssa vssa sg13_lv_nmos w=0.4u l=16u $ a tenth of each folding sink

* tail diode from the sink gate
* the tail is mirrored from vbns so that on wake it rises with the folding sinks. A tail that
* outruns the sinks floats the folding nodes and pumps the input through the pair's gate.
* The copy and the diode are arrays of their mirrors' units, because a single unit of each spread the
* folded branches by 16 and 7 % per sigma at fast. Units in series keep the ratio at every corner.
xcopy_tail vbp vbns nstack_tail1 vssa sg13_lv_nmos w=0.4u l=16u $ four sink diode units in series and two such strings in parallel, 0.25 uA, half the mismatch of a single pair
xcopy_tail2 vbp vbns nstack_tail1 vssa sg13_lv_nmos w=0.4u l=16u $ unit of the copy
xlift_tail nstack_tail1 pdb vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ lifts the copy's upper node in power-down, so that the copy draws nothing from vbp while its stack floats
xstack_tail nstack_tail1 vbns nstack_tail2 vssa sg13_lv_nmos w=0.4u l=16u $ unit of the copy
xstack_tail2 nstack_tail1 vbns nstack_tail2 vssa sg13_lv_nmos w=0.4u l=16u $ unit of the copy
xstack_tail3 nstack_tail2 vbns nstack_tail3 vssa sg13_lv_nmos w=0.4u l=16u $ unit of the copy
xstack_tail4 nstack_tail2 vbns nstack_tail3 vssa sg13_lv_nmos w=0.4u l=16u $ unit of the copy
xstack_tail5 nstack_tail3 vbns nsw_tail vssa sg13_lv_nmos w=0.4u l=16u $ unit of the copy
xstack_tail6 nstack_tail3 vbns nsw_tail vssa sg13_lv_nmos w=0.4u l=16u $ unit of the copy
xsw_tail nsw_tail pdb nsw2_tail vssa sg13_lv_nmos w=0.5u l=0.13u $ power-down switch at the foot, so its leakage is stacked under the long units and not copied 38 times
xsw2_tail nsw2_tail pdb vssa vssa sg13_lv_nmos w=0.5u l=0.13u $ second switch in series, its off leakage would still be copied 38 times at the fast corner
xdiode_tail vbp vbp ndiode_tail1 vdda sg13_lv_pmos w=0.95u l=2u $ four units in series and four such strings in parallel at the tail's length, 38 to 0.95 per unit against the preamplifier tail, leaves about 1 uA in each folded branch at typical
xdiode_tail2 vbp vbp ndiode_tail1 vdda sg13_lv_pmos w=0.95u l=2u $ unit of the diode
xdiode_tail3 vbp vbp ndiode_tail1 vdda sg13_lv_pmos w=0.95u l=2u $ unit of the diode
xdiode_tail4 vbp vbp ndiode_tail1 vdda sg13_lv_pmos w=0.95u l=2u $ unit of the diode
xdiode_tail5 ndiode_tail1 vbp ndiode_tail2 vdda sg13_lv_pmos w=0.95u l=2u $ unit of the diode
xdiode_tail6 ndiode_tail1 vbp ndiode_tail2 vdda sg13_lv_pmos w=0.95u l=2u $ unit of the diode
xdiode_tail7 ndiode_tail1 vbp ndiode_tail2 vdda sg13_lv_pmos w=0.95u l=2u $ unit of the diode
xdiode_tail8 ndiode_tail1 vbp ndiode_tail2 vdda sg13_lv_pmos w=0.95u l=2u $ unit of the diode
xdiode_tail9 ndiode_tail2 vbp ndiode_tail3 vdda sg13_lv_pmos w=0.95u l=2u $ unit of the diode
xdiode_tail10 ndiode_tail2 vbp ndiode_tail3 vdda sg13_lv_pmos w=0.95u l=2u $ unit of the diode
xdiode_tail11 ndiode_tail2 vbp ndiode_tail3 vdda sg13_lv_pmos w=0.95u l=2u $ unit of the diode
xdiode_tail12 ndiode_tail2 vbp ndiode_tail3 vdda sg13_lv_pmos w=0.95u l=2u $ unit of the diode
xdiode_tail13 ndiode_tail3 vbp vdda vdda sg13_lv_pmos w=0.95u l=2u $ unit of the diode
xdiode_tail14 ndiode_tail3 vbp vdda vdda sg13_lv_pmos w=0.95u l=2u $ unit of the diode
xdiode_tail15 ndiode_tail3 vbp vdda vdda sg13_lv_pmos w=0.95u l=2u $ unit of the diode
xdiode_tail16 ndiode_tail3 vbp vdda vdda sg13_lv_pmos w=0.95u l=2u $ unit of the diode

* power-down tail from the sink gate
* the stack is ten units long because the drawn core's folding nodes carry about 50 fF of wiring,
* which brought their power-down poles near the crossover; half the trickle halves the crossover
xpd_tail1 vbp vbns npd_tail1 vssa sg13_lv_nmos w=0.4u l=16u $ ten sink units in series, a tenth of the sink trickle, tracks the sinks at every corner
xpd_tail2 npd_tail1 vbns npd_tail2 vssa sg13_lv_nmos w=0.4u l=16u $ unit of the stack
xpd_tail3 npd_tail2 vbns npd_tail3 vssa sg13_lv_nmos w=0.4u l=16u $ unit of the stack
xpd_tail4 npd_tail3 vbns npd_tail4 vssa sg13_lv_nmos w=0.4u l=16u $ unit of the stack
xpd_tail5 npd_tail4 vbns npd_tail5 vssa sg13_lv_nmos w=0.4u l=16u $ unit of the stack
xpd_tail6 npd_tail5 vbns npd_tail6 vssa sg13_lv_nmos w=0.4u l=16u $ unit of the stack
xpd_tail7 npd_tail6 vbns npd_tail7 vssa sg13_lv_nmos w=0.4u l=16u $ unit of the stack
xpd_tail8 npd_tail7 vbns npd_tail8 vssa sg13_lv_nmos w=0.4u l=16u $ unit of the stack
xpd_tail9 npd_tail8 vbns npd_tail9 vssa sg13_lv_nmos w=0.4u l=16u $ unit of the stack
xpd_tail10 npd_tail9 vbns npd_tail10 vssa sg13_lv_nmos w=0.4u l=16u $ unit of the stack
xpd_tailsw npd_tail10 pdd vssa vssa sg13_lv_nmos w=0.3u l=0.13u $ on in power-down only, minimum size

* nmos cascode gate
xsrc_cn nsrc_cn vbpr vdda vdda sg13_lv_pmos w=1u l=2u $ half a tail unit, 0.25 uA
xsw_cn nsrc_cn pdd vcn vdda sg13_lv_pmos w=0.5u l=0.13u $ power-down switch, minimum length
xdiode_cn vcn vcn ncn vssa sg13_lv_nmos w=1u l=10u $ replica of the cascode at a denser current
xbase_cn ncn ncn vssa vssa sg13_lv_nmos w=0.5u l=3.5u $ lifts vcn so the folding nodes sit near 0.3 V, dense enough to stay 70 mV into saturation at the fast corner

* pmos cascode gate
xref_cp nref_cp vbn vssa vssa sg13_lv_nmos w=0.5u l=8u $ a quarter of the master, 0.25 uA
xsw_cp vcp pdb nref_cp vssa sg13_lv_nmos w=0.5u l=0.13u $ power-down switch, minimum length, nmos because vcp sits near 0.4 V at 1.08 V
xdiode_cp vcp vcp nhead_cp vdda sg13_lv_pmos w=0.5u l=8u $ vcp about 0.65 V below vdda, keeps the top pair and its cascodes saturated
xhead_cp nhead_cp pdd nhead2_cp vdda sg13_lv_pmos w=1u l=0.13u $ power-down switch, minimum length, wide for a small drop
xhead2_cp nhead2_cp pdd vdda vdda sg13_lv_pmos w=1u l=0.13u $ second switch in series, cuts the off leakage by the stack effect
xdown_cp vcp pdd vssa vssa sg13_lv_nmos w=0.3u l=0.13u $ closes the pmos cascodes in power-down

* discriminator bias currents
xsrc_l nsrc_l vbpr vdda vdda sg13_lv_pmos w=2u l=2u $ one tail unit, 0.5 uA
xsw_l nsrc_l pdd ibd_l vdda sg13_lv_pmos w=0.5u l=0.13u $ power-down switch, minimum length
xsrc_h nsrc_h vbpr vdda vdda sg13_lv_pmos w=2u l=2u $ one tail unit, 0.5 uA
xsw_h nsrc_h pdd ibd_h vdda sg13_lv_pmos w=0.5u l=0.13u $ power-down switch, minimum length

* trickle reference, always on
xtrickle ntrickle vkrum ntrickle2 vssa sg13_lv_nmos w=0.15u l=160u $ narrow, long copy of the krummenacher master, two in series for about 5 nA
xtrickle2 ntrickle2 vkrum vssa vssa sg13_lv_nmos w=0.15u l=160u $ lower unit of the pair
xdiode_t ntrickle ntrickle vdda vdda sg13_lv_pmos w=0.9u l=8u $ weak inversion diode for the trickle mirrors, long so drain voltage barely moves the copies, 0.9 um for the density of the former 2 um diode at 10 nA
xtr_r vbr ntrickle vdda vdda sg13_lv_pmos w=0.3u l=8u $ about 1.5 nA for the filter replica, same length as the trickle diode so every trickle tracks
xdiode_r vbr vbr vssa vssa sg13_lv_nmos w=1u l=8u $ matches the preamplifier replica sinks, long against drain-induced leakage at 85 C
xtr_n ntr_n ntrickle vdda vdda sg13_lv_pmos w=1.2u l=8u $ two units in series, about 3 nA, sinks at four times the pair current in power-down so the folding poles stay clear of the crossover
xtr2_n vbns ntrickle ntr_n vdda sg13_lv_pmos w=1.2u l=8u $ upper unit takes the drain voltage, so the copy keeps its ratio at 85 C
xtr_cn ntr_cn ntrickle vdda vdda sg13_lv_pmos w=0.6u l=8u $ two units in series, about 2 nA, keeps the folding nodes clear of the pair in power-down
xtr2_cn vcn ntrickle ntr_cn vdda sg13_lv_pmos w=0.6u l=8u $ upper unit takes the drain voltage

* trim gate copy
* vtg stays on vtrim in power-down, because the array's trim gates would take tens of us to
* recharge from the periphery master. The discriminators cut the dac current themselves.
xpass_tg vtrim vdda vtg vssa sg13_lv_nmos w=0.5u l=0.13u $ always on, minimum length, vtrim sits well below vdda

* estimated wire loads
* metal 2 and 3 at about 0.15 fF/um, each length from this block to the farthest device on the net
cw_vbn vbn vssa 5f $ 30 um to both reference copies
cw_vkrum vkrum vssa 15f $ 100 um, trickle reference and the preamplifier core's tail
cw_vtrim vtrim vssa 5f $ 30 um to the trim gate copy
cw_pd pd vssa 5f $ 30 um from the pixel's pd input
cw_pdb pdb vssa 15f $ 100 um to the preamplifier core's switches
cw_pdd pdd vssa 20f $ 130 um to both discriminators, the longest run of the block
cw_vbpr vbpr vdda 5f $ 30 um, four sources inside the block
cw_vbp vbp vdda 15f $ 100 um to the preamplifier core
cw_vbns vbns vssa 15f $ 100 um to the preamplifier core
cw_vcn vcn vssa 15f $ 100 um to the preamplifier core
cw_vcp vcp vdda 15f $ 100 um to the preamplifier core
cw_vbr vbr vssa 15f $ 100 um to the preamplifier core's replica sinks
cw_ibd_l ibd_l vssa 15f $ 100 um to the low discriminator
cw_ibd_h ibd_h vssa 15f $ 100 um to the high discriminator
cw_vtg vtg vssa 20f $ 130 um to both trim dacs
.ends bias
