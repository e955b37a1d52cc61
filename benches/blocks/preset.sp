* preset bench
.include corner.sp
.include analog/preset.sp
.include analog/lpf.sp
.option method=trap

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* code 11, 01, 10 for 200 ns each, then released
* the code bits come through kit inverters, so the sources are inverted
vc1 c1 0 pwl(0 {vdd} 10n {vdd} 10.015n 0 210n 0 210.015n {vdd} 410n {vdd} 410.015n 0 610n 0 610.015n {vdd})
vc0 c0 0 pwl(0 {vdd} 10n {vdd} 10.015n 0 410n 0 410.015n {vdd})
Nd1p preset1 c1 vdd vdd pmos_lvt nfin=3
Nd1n preset1 c1 0 0 nmos_lvt nfin=3
Nd0p preset0 c0 vdd vdd pmos_lvt nfin=3
Nd0n preset0 c0 0 0 nmos_lvt nfin=3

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
.tran 10p 800n 0 10p
.end
