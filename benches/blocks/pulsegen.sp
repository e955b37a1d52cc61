* pulsegen bench
.include corner.sp
.include analog/bias.sp
.include analog/vtoi.sp
.include analog/ring_source.sp
.include analog/ring_stage.sp
.include analog/ring.sp
.include analog/pulsegen.sp
.include analog/track.sp
.option method=trap

vsupply vdd 0 {vdd}
vdut vddp 0 {vdd}

* bias from 20 uA through 1 Mohm and 50 fF, fine current at mid range
iref irefs 0 20u
Rref iref irefs 1meg
Cref iref 0 50f
xbias iref pbias nbias vdd 0 bias
vctrl vctrl 0 {0.5*vdd}
vmid vmid 0 {0.5*vdd}
xvtoi vctrl vmid pfine pbias vdd 0 vtoi

vc4 c4 0 {c4*vdd}
vc3 c3 0 {c3*vdd}
vc2 c2 0 {c2*vdd}
vc1 c1 0 {c1*vdd}
vc0 c0 0 {c0*vdd}

* ref and inj_en through kit inverters, so the sources are inverted; ring B runs free
* until inj_en rises between reference edges, and the reference period is tref
vsref sref 0 pulse({vdd} 0 {first} 15p 15p {tref/2-15p} {tref})
Nref_p ref sref vdd vdd pmos_lvt nfin=4 delvtrand=0
Nref_n ref sref 0 0 nmos_lvt nfin=4 delvtrand=0
vsen sen 0 pwl(0 {vdd} {enable} {vdd} {enable+15p} 0)
Nen_p inj_en sen vdd vdd pmos_lvt nfin=2 delvtrand=0
Nen_n inj_en sen 0 0 nmos_lvt nfin=2 delvtrand=0

vpin ref refpin 0
xpg refpin inj_en 0 pbias pfine c4 c3 c2 c1 c0 inj smp vddp 0 pulsegen
xring c4 c3 c2 c1 c0 0 0 0 0 0 0 pbias pfine inj outp outn vring vdd 0 ring
xtrack smp outp late vdd 0 track

* wires between blocks
Cw_ref ref 0 {1f*wirescale}
Cw_inj_en inj_en 0 {1f*wirescale}
Cw_inj inj 0 {1f*wirescale}
Cw_smp smp 0 {1f*wirescale}
Cw_outp outp 0 {1f*wirescale}
Cw_outn outn 0 {1f*wirescale}
Cw_late late 0 {1f*wirescale}
Cw_pbias pbias 0 {1f*wirescale}
Cw_pfine pfine 0 {1f*wirescale}

* outn starts at 0.3 V, as in the ring and injection benches; at vdd the band 0 operating point fails at ss and 0 C
.ic v(outp)=0 v(outn)=0.3
.tran 1p {tstop} 0 1p
.end
