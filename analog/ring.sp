* ring
.subckt ring coarse4 coarse3 coarse2 coarse1 coarse0 trim5 trim4 trim3 trim2 trim1 trim0 pbias pfine inj outp outn vring vdd vss params: cnet=0

xsource pbias pfine coarse4 coarse3 coarse2 coarse1 coarse0 trim5 trim4 trim3 trim2 trim1 trim0 vring vdd vss ring_source
xstage1 p3 n3 outp outn inj inj vring vss ring_stage
* both pairs swapped, so that the same switches pull n2 down and p2 up with stage 1
xstage2 outn outp n2 p2 inj inj vring vss ring_stage
xstage3 p2 n2 p3 n3 vss vss vring vss ring_stage

* wire loads between instances, and cnet more on each ring net for the layout margin
Cw_vring vring vss {1f*wirescale}
Cw_outp outp vss {1f*wirescale+cnet}
Cw_outn outn vss {1f*wirescale+cnet}
Cw_p2 p2 vss {1f*wirescale+cnet}
Cw_n2 n2 vss {1f*wirescale+cnet}
Cw_p3 p3 vss {1f*wirescale+cnet}
Cw_n3 n3 vss {1f*wirescale+cnet}
.ends
