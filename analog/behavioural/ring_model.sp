* ring_model
.subckt ring_model coarse4 coarse3 coarse2 coarse1 coarse0 trim5 trim4 trim3 trim2 trim1 trim0
+ pbias pfine inj outp outn vring vdd vss
+ lsb=50u swing=0.367 pull=60e9 vsense=0.367

* fine current from a replica of the fine mirror leg
Nsense1 mid pfine vdd vdd pmos_lvt nfin=10 m=5 delvtrand={mismatch*0.020/sqrt(10*5)*agauss(0,1,1)}
Nsense2 sensed pfine mid vdd pmos_lvt nfin=10 m=5 delvtrand={mismatch*0.020/sqrt(10*5)*agauss(0,1,1)}
Vsense sensed hold 0
Vhold hold vss {vsense}
Cw_mid mid vss {0.15f*wirescale}

* band, fine current in lsb and the signed trim
Bcode code vss V=16*u(v(coarse4)-vdd/2)+8*u(v(coarse3)-vdd/2)+4*u(v(coarse2)-vdd/2)+2*u(v(coarse1)-vdd/2)+u(v(coarse0)-vdd/2)
Btrim trim vss V=-32*u(v(trim5)-vdd/2)+16*u(v(trim4)-vdd/2)+8*u(v(trim3)-vdd/2)+4*u(v(trim2)-vdd/2)+2*u(v(trim1)-vdd/2)+u(v(trim0)-vdd/2)
Bfine fine vss V=max(i(Vsense),0)/lsb
Bfreq freq vss V=1e9*(pwl(v(code),0,2.8647,1,3.101,2,3.3252,3,3.5387,4,3.7434,5,3.9402,6,4.1298,7,4.3126,8,4.4894,9,4.6604,10,4.826,11,4.9869,12,5.1432,13,5.2948,14,5.4425,15,5.5863,16,5.7265,17,5.863,18,5.9964,19,6.127,20,6.2538,21,6.3784,22,6.4996,23,6.6181,24,6.7346,25,6.8481,26,6.9589,27,7.068,28,7.1743,29,7.2799,30,7.3819,31,7.4824)+pwl(v(code),0,0.2078,1,0.19596,2,0.18556,3,0.17824,4,0.17008,5,0.16404,6,0.15832,7,0.15464,8,0.14708,9,0.14284,10,0.13872,11,0.13512,12,0.13068,13,0.12788,14,0.12536,15,0.125,16,0.11724,17,0.11496,18,0.11228,19,0.10988,20,0.1074,21,0.10444,22,0.1032,23,0.10044,24,0.0988,25,0.09604,26,0.09496,27,0.09152,28,0.09104,29,0.08584,30,0.0806,31,0.0728)*v(fine)+pwl(v(code),0,0.010592,1,0.011232,2,0.011616,3,0.0112,4,0.011456,5,0.01104,6,0.010752,7,0.009856,8,0.010656,9,0.010272,10,0.009984,11,0.0096,12,0.009632,13,0.009184,14,0.00864,15,0.007264,16,0.009056,17,0.008704,18,0.00848,19,0.00816,20,0.008032,21,0.008096,22,0.007552,23,0.007776,24,0.007232,25,0.00752,26,0.00704,27,0.007616,28,0.006976,29,0.008128,30,0.009376,31,0.011776)*v(fine)*v(fine))*(1+0.0005*v(trim))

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
