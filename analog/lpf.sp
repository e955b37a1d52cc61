* lpf
.subckt lpf vctrl vc1 vss
* 9.6 kohm keeps the fast corner under 8 MHz with R 20 % high at the least pump current
* C1 and C2 hold the zero near 1 MHz and the pole near 24 MHz
R1 vctrl vc1 {9.6k*rscale}
C1 vc1 vss {16p*cscale}
C2 vctrl vss {0.72p*cscale}
.ends lpf
