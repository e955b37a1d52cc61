* lpf
.subckt lpf vctrl vc1 vss
R1 vctrl vc1 {16k*rscale}
C1 vc1 vss {9.5p*cscale}
C2 vctrl vss {0.43p*cscale}
.ends lpf
