* pulsegen gating bench
.include corner.sp
.include analog/bias.sp
.include analog/vtoi.sp
.include analog/pulsegen.sp
.include analog/track.sp
.option method=trap

vsupply vdd 0 {vdd}

* bias from 20 uA through 1 Mohm and 50 fF, fine current at mid range
iref irefs 0 20u
Rref iref irefs 1meg
Cref iref 0 50f
xbias iref pbias nbias vdd 0 bias
vctrl vctrl 0 {0.5*vdd}
vmid vmid 0 {0.5*vdd}
xvtoi vctrl vmid pfine pbias vdd 0 vtoi

* band 16
vhi hi 0 {vdd}

* ref through a kit inverter, so the source is inverted; it stops low from 27 to 41 ns
* and high from 45 to 55 ns, then runs on to 109 ns
vsref sref 0 pwl(0 {vdd} 1n {vdd} 1.015n 0 3n 0 3.015n {vdd} 5n {vdd} 5.015n 0 7n 0 7.015n {vdd} 9n {vdd} 9.015n 0 11n 0 11.015n {vdd} 13n {vdd} 13.015n 0 15n 0 15.015n {vdd} 17n {vdd} 17.015n 0 19n 0 19.015n {vdd} 21n {vdd} 21.015n 0 23n 0 23.015n {vdd} 25n {vdd} 25.015n 0 27n 0 27.015n {vdd} 41n {vdd} 41.015n 0 43n 0 43.015n {vdd} 45n {vdd} 45.015n 0 55n 0 55.015n {vdd} 57n {vdd} 57.015n 0 59n 0 59.015n {vdd} 61n {vdd} 61.015n 0 63n 0 63.015n {vdd} 65n {vdd} 65.015n 0 67n 0 67.015n {vdd} 69n {vdd} 69.015n 0 71n 0 71.015n {vdd} 73n {vdd} 73.015n 0 75n 0 75.015n {vdd} 77n {vdd} 77.015n 0 79n 0 79.015n {vdd} 81n {vdd} 81.015n 0 83n 0 83.015n {vdd} 85n {vdd} 85.015n 0 87n 0 87.015n {vdd} 89n {vdd} 89.015n 0 91n 0 91.015n {vdd} 93n {vdd} 93.015n 0 95n 0 95.015n {vdd} 97n {vdd} 97.015n 0 99n 0 99.015n {vdd} 101n {vdd} 101.015n 0 103n 0 103.015n {vdd} 105n {vdd} 105.015n 0 107n 0 107.015n {vdd} 109n {vdd} 109.015n 0 111n 0 111.015n {vdd})
Nref_p ref sref vdd vdd pmos_lvt nfin=4 delvtrand=0
Nref_n ref sref 0 0 nmos_lvt nfin=4 delvtrand=0

* inj_en through a kit inverter: after, before and between reference edges, and while the
* reference is stopped; it stays high from 66 ns for the skip cases
vsen sen 0 pwl(0 {vdd} 5.03n {vdd} 5.045n 0 13.03n 0 13.045n {vdd} 20.9n {vdd} 20.915n 0 24.9n 0 24.915n {vdd} 29n {vdd} 29.015n 0 33n 0 33.015n {vdd} 42n {vdd} 42.015n 0 47n 0 47.015n {vdd} 60.98n {vdd} 60.995n 0 64.98n 0 64.995n {vdd} 66n {vdd} 66.015n 0)
Nen_p inj_en sen vdd vdd pmos_lvt nfin=2 delvtrand=0
Nen_n inj_en sen 0 0 nmos_lvt nfin=2 delvtrand=0

* skip through a kit inverter: raised inside the pulse at 73 ns and released after the edge at
* 77 ns, raised before the edge at 85 ns and released at the edge at 89 ns, raised between edges
* for three held pulses and released before 105 ns, and raised while ref is high at 106.5 ns;
* skipon=0 holds skip low for the reference run of smp
vssk ssk 0 pwl(0 {vdd} 73.02n {vdd} 73.035n {vdd*(1-skipon)} 77.02n {vdd*(1-skipon)} 77.035n {vdd} 84.9n {vdd} 84.915n {vdd*(1-skipon)} 88.98n {vdd*(1-skipon)} 88.995n {vdd} 91.5n {vdd} 91.515n {vdd*(1-skipon)} 102n {vdd*(1-skipon)} 102.015n {vdd} 106.5n {vdd} 106.515n {vdd*(1-skipon)})
Nsk_p skip ssk vdd vdd pmos_lvt nfin=2 delvtrand=0
Nsk_n skip ssk 0 0 nmos_lvt nfin=2 delvtrand=0

xpg ref inj_en skip pbias pfine hi 0 0 0 0 inj smp vdd 0 pulsegen

* injection gates of ring B (four switches, 768 fins), their node held high through the
* source resistance of a stage
Ngate outp inj 0 0 nmos_lvt nfin=32 m=24 delvtrand=0
vrail rail 0 0.37
Rstage rail outp 2k
xtrack smp outp late vdd 0 track

* wires between blocks
Cw_ref ref 0 {1f*wirescale}
Cw_inj_en inj_en 0 {1f*wirescale}
Cw_skip skip 0 {1f*wirescale}
Cw_inj inj 0 {1f*wirescale}
Cw_smp smp 0 {1f*wirescale}
Cw_outp outp 0 {1f*wirescale}
Cw_late late 0 {1f*wirescale}

.tran 1p {tstop} 0 1p
.end
