* preset bench
.include corner.sp
.include analog/preset.sp
.include analog/lpf.sp
.option method=trap

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* code 11, 01, 10 for 120 ns each, then released
* each code bit comes through two kit inverters, so the pins see a gate edge
vc1 c1 0 pwl(0 0 10n 0 10.015n {vdd} 130n {vdd} 130.015n 0 250n 0 250.015n {vdd} 370n {vdd} 370.015n 0)
vc0 c0 0 pwl(0 0 10n 0 10.015n {vdd} 250n {vdd} 250.015n 0)
Ne1p e1 c1 vdd vdd pmos_lvt nfin=3
Ne1n e1 c1 0 0 nmos_lvt nfin=3
Ne0p e0 c0 vdd vdd pmos_lvt nfin=3
Ne0n e0 c0 0 0 nmos_lvt nfin=3
Cw_e1 e1 0 {0.15f*wirescale}
Cw_e0 e0 0 {0.15f*wirescale}
Nd1p preset1 e1 vdd vdd pmos_lvt nfin=3
Nd1n preset1 e1 0 0 nmos_lvt nfin=3
Nd0p preset0 e0 vdd vdd pmos_lvt nfin=3
Nd0n preset0 e0 0 0 nmos_lvt nfin=3

xpreset preset1 preset0 vctrl vc1 vmid hold vddp 0 preset

* wires between blocks
Cw_preset1 preset1 0 {1f*wirescale}
Cw_preset0 preset0 0 {1f*wirescale}
Cw_hold hold 0 {1f*wirescale}
Cw_vmid vmid 0 {1f*wirescale}
xlpf vctrl vc1 0 lpf

* hold drives the two nor gates of the pfd reset
Nlp holdb hold vdd vdd pmos_lvt nfin=3
Nln holdb hold 0 0 nmos_lvt nfin=3
Cw_holdb holdb 0 {0.15f*wirescale}

* vmid drives the vtoi reference gate
Cvmid vmid 0 0.5f

.ic v(vctrl)=0 v(vc1)=0
.tran 2.5p 430n 0 2.5p
.end
