* cp
.subckt cp up upb dn dnb trim2 trim1 trim0 nbias pbias vctrl vdd vss

* up legs on pbias in 2.5 uA units, a base of four and trim legs of one, two and four
* a two-high fin carries 5 uA, as a fin of the bias unit does, and the
* single unit is a four-high fin
Nub0 ps pbias ub1 vdd pmos_lvt nfin=1 m=2 delvtrand={mismatch*0.020/sqrt(1*2)*agauss(0,1,1)} $ 10 uA
Nub1 ub1 pbias vdd vdd pmos_lvt nfin=1 m=2 delvtrand={mismatch*0.020/sqrt(1*2)*agauss(0,1,1)}
Nut0 uw0 trimb0 vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)} $ 4 fins a unit keep the switch drop small
Nu0x0 ps pbias u0x1 vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nu0x1 u0x1 pbias u0x2 vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nu0x2 u0x2 pbias u0x3 vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nu0x3 u0x3 pbias uw0 vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nut1 uw1 trimb1 vdd vdd pmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nu1x0 ps pbias u1x1 vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nu1x1 u1x1 pbias uw1 vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nut2 uw2 trimb2 vdd vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nu2x0 ps pbias u2x1 vdd pmos_lvt nfin=1 m=2 delvtrand={mismatch*0.020/sqrt(1*2)*agauss(0,1,1)}
Nu2x1 u2x1 pbias uw2 vdd pmos_lvt nfin=1 m=2 delvtrand={mismatch*0.020/sqrt(1*2)*agauss(0,1,1)}

* down legs on ng, the same stacks in nmos
Ndb0 ns ng db1 vss nmos_lvt nfin=1 m=2 delvtrand={mismatch*0.020/sqrt(1*2)*agauss(0,1,1)}
Ndb1 db1 ng vss vss nmos_lvt nfin=1 m=2 delvtrand={mismatch*0.020/sqrt(1*2)*agauss(0,1,1)}
Ndt0 dw0 trim0 vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nd0x0 ns ng d0x1 vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nd0x1 d0x1 ng d0x2 vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nd0x2 d0x2 ng d0x3 vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nd0x3 d0x3 ng dw0 vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Ndt1 dw1 trim1 vss vss nmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nd1x0 ns ng d1x1 vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nd1x1 d1x1 ng dw1 vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Ndt2 dw2 trim2 vss vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nd2x0 ns ng d2x1 vss nmos_lvt nfin=1 m=2 delvtrand={mismatch*0.020/sqrt(1*2)*agauss(0,1,1)}
Nd2x1 d2x1 ng dw2 vss nmos_lvt nfin=1 m=2 delvtrand={mismatch*0.020/sqrt(1*2)*agauss(0,1,1)}

* trim inverters
Nti0p trimb0 trim0 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)} $ static, so unit size
Nti0n trimb0 trim0 vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nti1p trimb1 trim1 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nti1n trimb1 trim1 vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nti2p trimb2 trim2 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nti2n trimb2 trim2 vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}

* steering
* the up switches are twice the down ones because the up legs have the least headroom at the top of vctrl
Nsu1 vctrl upb ps vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nsu2 dump up ps vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nsd1 vctrl dn ns vss nmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nsd2 dump dnb ns vss nmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}

* balance loop
* between pulses the up and down legs both feed dump, so the amplifier that holds
* dump at vctrl through ng makes the down legs carry what the up legs deliver
Nat0 at nbias at1 vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)} $ 2.5 uA tail keeps the loop slow
Nat1 at1 nbias at2 vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nat2 at2 nbias at3 vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nat3 at3 nbias vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nas an vctrl at vss nmos_lvt nfin=16 m=32 delvtrand={mismatch*0.020/sqrt(16*32)*agauss(0,1,1)} $ 512 fins: the pair offset moves dump off vctrl
Nar am dump at vss nmos_lvt nfin=16 m=32 delvtrand={mismatch*0.020/sqrt(16*32)*agauss(0,1,1)}
* both pair drains sit on like diodes, and the mirrors are four-high against their
* drain voltage difference, which otherwise offsets dump by up to 11 mV
Nla0 am am la1 vdd pmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Nla1 la1 am la2 vdd pmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Nla2 la2 am la3 vdd pmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Nla3 la3 am vdd vdd pmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Nln0 an an ln1 vdd pmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Nln1 ln1 an ln2 vdd pmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Nln2 ln2 an ln3 vdd pmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Nln3 ln3 an vdd vdd pmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Noa0 ng am oa1 vdd pmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Noa1 oa1 am oa2 vdd pmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Noa2 oa2 am oa3 vdd pmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Noa3 oa3 am vdd vdd pmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Non0 nk an on1 vdd pmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Non1 on1 an on2 vdd pmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Non2 on2 an on3 vdd pmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Non3 on3 an vdd vdd pmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Nkd0 nk nk kd1 vss nmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Nkd1 kd1 nk kd2 vss nmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Nkd2 kd2 nk kd3 vss nmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Nkd3 kd3 nk vss vss nmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Nko0 ng nk ko1 vss nmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Nko1 ko1 nk ko2 vss nmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Nko2 ko2 nk ko3 vss nmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Nko3 ko3 nk vss vss nmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Cdump dump vss {4p*cscale} $ integrates the leg difference and holds dump through the pulses
Cc ng nz {4p*cscale} $ with rz, a zero below the crossover of about 6 MHz
Rz nz vss {22k*rscale}

* wire loads
Cw_ub1 ub1 vss {0.15f*wirescale}
Cw_u0x1 u0x1 vss {0.15f*wirescale}
Cw_u0x2 u0x2 vss {0.15f*wirescale}
Cw_u0x3 u0x3 vss {0.15f*wirescale}
Cw_uw0 uw0 vss {0.15f*wirescale}
Cw_u1x1 u1x1 vss {0.15f*wirescale}
Cw_uw1 uw1 vss {0.15f*wirescale}
Cw_u2x1 u2x1 vss {0.15f*wirescale}
Cw_uw2 uw2 vss {0.15f*wirescale}
Cw_db1 db1 vss {0.15f*wirescale}
Cw_d0x1 d0x1 vss {0.15f*wirescale}
Cw_d0x2 d0x2 vss {0.15f*wirescale}
Cw_d0x3 d0x3 vss {0.15f*wirescale}
Cw_dw0 dw0 vss {0.15f*wirescale}
Cw_d1x1 d1x1 vss {0.15f*wirescale}
Cw_dw1 dw1 vss {0.15f*wirescale}
Cw_d2x1 d2x1 vss {0.15f*wirescale}
Cw_dw2 dw2 vss {0.15f*wirescale}
Cw_trimb0 trimb0 vss {0.15f*wirescale}
Cw_trimb1 trimb1 vss {0.15f*wirescale}
Cw_trimb2 trimb2 vss {0.15f*wirescale}
Cw_ps ps vss {0.15f*wirescale}
Cw_ns ns vss {0.15f*wirescale}
Cw_dump dump vss {0.15f*wirescale}
Cw_at1 at1 vss {0.15f*wirescale}
Cw_at2 at2 vss {0.15f*wirescale}
Cw_at3 at3 vss {0.15f*wirescale}
Cw_la1 la1 vss {0.15f*wirescale}
Cw_la2 la2 vss {0.15f*wirescale}
Cw_la3 la3 vss {0.15f*wirescale}
Cw_ln1 ln1 vss {0.15f*wirescale}
Cw_ln2 ln2 vss {0.15f*wirescale}
Cw_ln3 ln3 vss {0.15f*wirescale}
Cw_oa1 oa1 vss {0.15f*wirescale}
Cw_oa2 oa2 vss {0.15f*wirescale}
Cw_oa3 oa3 vss {0.15f*wirescale}
Cw_on1 on1 vss {0.15f*wirescale}
Cw_on2 on2 vss {0.15f*wirescale}
Cw_on3 on3 vss {0.15f*wirescale}
Cw_kd1 kd1 vss {0.15f*wirescale}
Cw_kd2 kd2 vss {0.15f*wirescale}
Cw_kd3 kd3 vss {0.15f*wirescale}
Cw_ko1 ko1 vss {0.15f*wirescale}
Cw_ko2 ko2 vss {0.15f*wirescale}
Cw_ko3 ko3 vss {0.15f*wirescale}
Cw_an an vss {0.15f*wirescale}
Cw_nk nk vss {0.15f*wirescale}
Cw_at at vss {0.15f*wirescale}
Cw_am am vss {0.15f*wirescale}
Cw_ng ng vss {0.15f*wirescale}
Cw_nz nz vss {0.15f*wirescale}
.ends cp
