.subckt channel in vref vfbk vthl vthh vbn vkrum vtrim vtest pd test_en
+ tl0 tl1 tl2 tl3 tl4 th0 th1 th2 th3 th4 disc_l disc_h vdda vssa vddd vssd

xbias vbn vkrum vtrim pd vbp vbns vcn vcp vbr ibd_l ibd_h vtg pdd pdb vdda vssa bias

xcsa in out out vref vfbk vkrum vbp vbns vcn vcp vbr pdb vdda vssa csa

* wiring outside the preamplifier core
* The bump connection and the output line to both discriminators are estimates. The drawn core's
* own wiring comes with its extracted netlist, so these stay when the layout replaces the schematic.
cin_wire in vssa 20f
cout_wire out vssa 10f

xtestcap vtest in test_en vddd vssd vssa testcap

xdisc_l out vthl ibd_l pdd itrim_l disc_l vdda vssa vddd vssd disc
xtrim_l itrim_l tl0 tl1 tl2 tl3 tl4 vtg vssa trimdac

xdisc_h out vthh ibd_h pdd itrim_h disc_h vdda vssa vddd vssd disc
xtrim_h itrim_h th0 th1 th2 th3 th4 vtg vssa trimdac
.ends channel
