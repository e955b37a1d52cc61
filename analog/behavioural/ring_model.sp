* ring_model
.subckt ring_model coarse4 coarse3 coarse2 coarse1 coarse0 trim5 trim4 trim3 trim2 trim1 trim0
+ pbias pfine inj outp outn vring vdd vss
+ lsb=40u offset=8 gain=0.605 fbase=2.55e9 swing=0.39 pull=60e9 vsense=0.39

* fine current from a replica of the fine mirror leg
Nsense1 mid pfine vdd vdd pmos_lvt nfin=4 m=10 delvtrand={mismatch*0.020/sqrt(4*10)*agauss(0,1,1)}
Nsense2 sensed pfine mid vdd pmos_lvt nfin=4 m=10 delvtrand={mismatch*0.020/sqrt(4*10)*agauss(0,1,1)}
Vsense sensed hold 0
Vhold hold vss {vsense}
Cw_mid mid vss {0.15f*wirescale}

* band, fine current in lsb and the signed trim
Bcode code vss V=16*u(v(coarse4)-vdd/2)+8*u(v(coarse3)-vdd/2)+4*u(v(coarse2)-vdd/2)+2*u(v(coarse1)-vdd/2)+u(v(coarse0)-vdd/2)
Btrim trim vss V=-32*u(v(trim5)-vdd/2)+16*u(v(trim4)-vdd/2)+8*u(v(trim3)-vdd/2)+4*u(v(trim2)-vdd/2)+2*u(v(trim1)-vdd/2)+u(v(trim0)-vdd/2)
Bfine fine vss V=max(i(Vsense),0)/lsb
Bfreq freq vss V=fbase*((offset+v(code)+v(fine))/offset)**gain*(1+0.0005*v(trim))

* quadrature oscillator, one volt a phasor
* the injection pulse turns the phasor toward pi, where outp is low
Bturn turn vss V=2*pi*v(freq)+pull*0.5*(1+tanh((v(inj)-vdd/2)/0.03))*v(y)/sqrt(v(x)*v(x)+v(y)*v(y)+1e-6)
Bx vss x I=1p*(-v(turn)*v(y)+2e9*(1-v(x)*v(x)-v(y)*v(y))*v(x))+10m*u(50p-time)
By vss y I=1p*(v(turn)*v(x)+2e9*(1-v(x)*v(x)-v(y)*v(y))*v(y))
Cx x vss 1p
Cy y vss 1p

* outputs
Bp drivep vss V=swing*0.5*(1+tanh(v(x)/0.2))
Bn driven vss V=swing*0.5*(1-tanh(v(x)/0.2))
Rp drivep outp 2k
Rn driven outn 2k
Rring vring vss 100k
.ends
