* buffer bench
.include corner.sp
.include analog/bias.sp
.include analog/vtoi.sp
.include analog/ring_source.sp
.include analog/ring_stage.sp
.include analog/ring.sp
.include analog/buffer.sp
.option method=trap

vsupply vdd 0 {vdd}
vbufa vdda 0 {vdd}
vbufb vddb 0 {vdd}

* reference current as the soc sinks it
iiref iref 0 20u
riref iref 0 1meg
ciref iref 0 50f
xbias iref pbias nbias vdd 0 bias

* fine current at mid-range
rmid1 vdd vmid 1meg
rmid2 vmid 0 1meg
vvctrl vctrl 0 {0.5*vdd}
xvtoi vctrl vmid pfine pbias vdd 0 vtoi

* band from the register, near 5 GHz at this corner
vc4 coarse4 0 {c4*vdd}
vc3 coarse3 0 {c3*vdd}
vc2 coarse2 0 {c2*vdd}
vc1 coarse1 0 {c1*vdd}
vc0 coarse0 0 {c0*vdd}

* pulse generator output stage held low
Ninj_p inj vdd vdd vdd pmos_lvt nfin=4 delvtrand=0
Ninj_n inj vdd 0 0 nmos_lvt nfin=4 delvtrand=0

xringa coarse4 coarse3 coarse2 coarse1 coarse0 0 0 0 0 0 0 pbias pfine 0 outpa outna vringa vdd 0 ring
xringb coarse4 coarse3 coarse2 coarse1 coarse0 0 0 0 0 0 0 pbias pfine inj outpb outnb vringb vdd 0 ring
xbuffera outpa outna clka vdda 0 buffer
xbufferb outpb outnb clkout vddb 0 buffer

* divider clock pin as its measured charge, track flop input on outpb, and the 5 fF output load
cdivclk clka 0 {cdiv}
Ntrk_p trk outpb vdd vdd pmos_lvt nfin=2 delvtrand=0
Ntrk_n trk outpb 0 0 nmos_lvt nfin=2 delvtrand=0
cload clkout 0 5f

* wires between blocks
Cw_pbias pbias 0 {1f*wirescale}
Cw_nbias nbias 0 {1f*wirescale}
Cw_pfine pfine 0 {1f*wirescale}
Cw_inj inj 0 {1f*wirescale}
Cw_outpa outpa 0 {1f*wirescale}
Cw_outna outna 0 {1f*wirescale}
Cw_outpb outpb 0 {1f*wirescale}
Cw_outnb outnb 0 {1f*wirescale}
Cw_clka clka 0 {1f*wirescale}
Cw_clkout clkout 0 {1f*wirescale}

* start both rings from an unbalanced state
.ic v(outpa)=0 v(outna)={0.5*vdd} v(outpb)=0 v(outnb)={0.5*vdd}
.save v(outpa) v(outna) v(outpb) v(outnb) v(clka) v(clkout) v(vringa) v(vringb) i(vbufa) i(vbufb)
.tran 1p {tstop} 0 3p
.end
