* talring
.subckt talring vdd vss iref ref clkout div divb late coarse4 coarse3 coarse2 coarse1 coarse0
+ trim2 trim1 trim0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ ratio4 ratio3 ratio2 ratio1 ratio0 preset1 preset0 inj_en skip

* bias and fine control
Xbias iref pbias nbias vdd vss bias
Xvtoi vctrl vmid pfine pbias vdd vss vtoi
Xpreset preset1 preset0 vctrl vc1 vmid hold vdd vss preset

* replica loop
Xpfd ref div hold up upb dn dnb vdd vss pfd
Xcp up upb dn dnb trim2 trim1 trim0 nbias pbias vctrl vdd vss cp
Xlpf vctrl vc1 vss lpf
Xringa coarse4 coarse3 coarse2 coarse1 coarse0 vss vss vss vss vss vss pbias pfine vss
+ outpa outna vringa vdd vss ring
Xbuffera outpa outna clka vdd vss buffer
Xdivider clka ratio4 ratio3 ratio2 ratio1 ratio0 div vdd vss divider

* output ring and injection
Xringb coarse4 coarse3 coarse2 coarse1 coarse0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ pbias pfine inj outpb outnb vringb vdd vss ring
Xbufferb outpb outnb clkout vdd vss buffer
Xdividerb clkout ratio4 ratio3 ratio2 ratio1 ratio0 divb vdd vss divider
Xpulsegen ref inj_en skip pbias pfine coarse4 coarse3 coarse2 coarse1 coarse0 inj smp vdd vss pulsegen
Xtrack smp outpb late vdd vss track

* wires between blocks
Cw_pbias pbias vss {1f*wirescale}
Cw_nbias nbias vss {1f*wirescale}
Cw_pfine pfine vss {1f*wirescale}
Cw_vctrl vctrl vss {1f*wirescale}
Cw_vc1 vc1 vss {1f*wirescale}
Cw_vmid vmid vss {1f*wirescale}
Cw_hold hold vss {1f*wirescale}
Cw_ref ref vss {1f*wirescale}
Cw_div div vss {1f*wirescale}
Cw_divb divb vss {1f*wirescale}
Cw_clkout clkout vss {1f*wirescale}
Cw_up up vss {1f*wirescale}
Cw_upb upb vss {1f*wirescale}
Cw_dn dn vss {1f*wirescale}
Cw_dnb dnb vss {1f*wirescale}
Cw_outpa outpa vss {1f*wirescale}
Cw_outna outna vss {1f*wirescale}
Cw_clka clka vss {1f*wirescale}
Cw_outpb outpb vss {1f*wirescale}
Cw_outnb outnb vss {1f*wirescale}
Cw_inj inj vss {1f*wirescale}
Cw_smp smp vss {1f*wirescale}
Cw_skip skip vss {1f*wirescale}
Cw_coarse4 coarse4 vss {1f*wirescale}
Cw_coarse3 coarse3 vss {1f*wirescale}
Cw_coarse2 coarse2 vss {1f*wirescale}
Cw_coarse1 coarse1 vss {1f*wirescale}
Cw_coarse0 coarse0 vss {1f*wirescale}
.ends
