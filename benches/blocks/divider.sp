* divider bench
.include corner.sp
.include analog/divider.sp
.option method=trap minbreak=1e-15

vsupply vdd 0 {vdd}
vdut vddd 0 {vdd}

* ratio bits held as register outputs
vr4 ratio4 0 {r4*vdd}
vr3 ratio3 0 {r3*vdd}
vr2 ratio2 0 {r2*vdd}
vr1 ratio1 0 {r1*vdd}
vr0 ratio0 0 {r0*vdd}

* clock from 15 ps source edges through two kit inverters, the second sized as the buffer driver
vsrc src 0 pulse(0 {vdd} 20p 15p 15p {0.5/fclk-15p} {1/fclk})
Nsrc_p clkb src vdd vdd pmos_lvt nfin=4 delvtrand=0
Nsrc_n clkb src 0 0 nmos_lvt nfin=4 delvtrand=0
Ndrv_p clkd clkb vdd vdd pmos_lvt nfin=8 delvtrand=0
Ndrv_n clkd clkb 0 0 nmos_lvt nfin=8 delvtrand=0
vclk clkd clk 0
Cw_clk clk 0 {1f*wirescale}

xdivider clk ratio4 ratio3 ratio2 ratio1 ratio0 div vddd 0 divider

* pfd input and the wire to it
Cw_div div 0 {1f*wirescale}
Npfd_p divb div vdd vdd pmos_lvt nfin=3 delvtrand=0
Npfd_n divb div 0 0 nmos_lvt nfin=3 delvtrand=0

* the dynamic nodes leave no dc operating point, so the run starts from zero
.save v(clk) v(div) i(vdut) i(vclk)
.tran 1p {tstop} 0 2.5p uic
.end
