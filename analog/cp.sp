* cp
.subckt cp up upb dn dnb trim2 trim1 trim0 nbias pbias vctrl vdd vss

* down legs, 20 uA base and 5, 10, 20 uA trim legs on the replica gate ng
Nnb1 nb0 ng vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)} $ unit stack, 20 uA
Nnb2 ns ng nb0 vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nnt0 nw0 trim0 vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)} $ 4 fins a source fin keep the trim drop small
Nn0a nx0 ng nw0 vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nn0b ns ng nx0 vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nnt1 nw1 trim1 vss vss nmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nn1a nx1 ng nw1 vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nn1b ns ng nx1 vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nnt2 nw2 trim2 vss vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nn2a nx2 ng nw2 vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nn2b ns ng nx2 vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}

* up legs on pbias
Npb1 pb0 pbias vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)} $ unit stack, 20 uA
Npb2 ps pbias pb0 vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Npt0 pw0 trimb0 vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Np0a px0 pbias pw0 vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Np0b ps pbias px0 vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Npt1 pw1 trimb1 vdd vdd pmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Np1a px1 pbias pw1 vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np1b ps pbias px1 vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Npt2 pw2 trimb2 vdd vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Np2a px2 pbias pw2 vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Np2b ps pbias px2 vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}

* trim inverters
Nti0p trimb0 trim0 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)} $ static, so unit size
Nti0n trimb0 trim0 vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nti1p trimb1 trim1 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nti1n trimb1 trim1 vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nti2p trimb2 trim2 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nti2n trimb2 trim2 vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}

* steering
* the up switches are twice the down ones because the up legs have the least headroom at the top of vctrl
Nsu1 vctrl upb ps vdd pmos_lvt nfin=32 m=1 delvtrand={mismatch*0.020/sqrt(32*1)*agauss(0,1,1)}
Nsu2 dump up ps vdd pmos_lvt nfin=32 m=1 delvtrand={mismatch*0.020/sqrt(32*1)*agauss(0,1,1)}
Nsd1 vctrl dn ns vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nsd2 dump dnb ns vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}

* replica leg, one 20 uA unit a side, with on switches in place of the steering pair
Nrp1 rp pbias vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nrp2 rq pbias rp vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nrp3 r vss rq vdd pmos_lvt nfin=12 m=1 delvtrand={mismatch*0.020/sqrt(12*1)*agauss(0,1,1)} $ 3 fins a source fin match the steering drop at trim 3
Nrn3 r vdd rm vss nmos_lvt nfin=12 m=1 delvtrand={mismatch*0.020/sqrt(12*1)*agauss(0,1,1)}
Nrn1 rm ng rn vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nrn2 rn ng vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}

* replica amplifier, drives ng until the replica node sits at vctrl
* so the down legs match the up legs at the same drain voltage
Nat at nbias vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)} $ 10 uA tail
Nas ng vctrl at vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)} $ two fins keep the pair offset near 10 mV at one sigma
Nar am r at vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nam1 am am vdd vdd pmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)} $ wide load puts am near ng and cuts the offset
Nam2 ng am vdd vdd pmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nac vss ng vss vss nmos_lvt nfin=64 m=8 delvtrand={mismatch*0.020/sqrt(64*8)*agauss(0,1,1)} $ 30 fF dominant pole, the replica node is the second one

* dump follower
Ndc vss dump vss vss nmos_lvt nfin=64 m=32 delvtrand={mismatch*0.020/sqrt(64*32)*agauss(0,1,1)} $ 120 fF holds dump while the pulses steer one leg away
Nf1 fa vctrl vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)} $ unit, the follower only carries the residual of the legs
Nf2 fa fa vdd vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)} $ wide mirror lifts fa near dump, which cuts the follower offset
Nf3 dump fa vdd vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nf4 dump dump vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}

* wire loads
Cw_nb0 nb0 vss {0.15f*wirescale}
Cw_ng ng vss {0.15f*wirescale}
Cw_ns ns vss {0.15f*wirescale}
Cw_nw0 nw0 vss {0.15f*wirescale}
Cw_nx0 nx0 vss {0.15f*wirescale}
Cw_nw1 nw1 vss {0.15f*wirescale}
Cw_nx1 nx1 vss {0.15f*wirescale}
Cw_nw2 nw2 vss {0.15f*wirescale}
Cw_nx2 nx2 vss {0.15f*wirescale}
Cw_pb0 pb0 vss {0.15f*wirescale}
Cw_ps ps vss {0.15f*wirescale}
Cw_pw0 pw0 vss {0.15f*wirescale}
Cw_trimb0 trimb0 vss {0.15f*wirescale}
Cw_px0 px0 vss {0.15f*wirescale}
Cw_pw1 pw1 vss {0.15f*wirescale}
Cw_trimb1 trimb1 vss {0.15f*wirescale}
Cw_px1 px1 vss {0.15f*wirescale}
Cw_pw2 pw2 vss {0.15f*wirescale}
Cw_trimb2 trimb2 vss {0.15f*wirescale}
Cw_px2 px2 vss {0.15f*wirescale}
Cw_dump dump vss {0.15f*wirescale}
Cw_rp rp vss {0.15f*wirescale}
Cw_rq rq vss {0.15f*wirescale}
Cw_r r vss {0.15f*wirescale}
Cw_rm rm vss {0.15f*wirescale}
Cw_rn rn vss {0.15f*wirescale}
Cw_at at vss {0.15f*wirescale}
Cw_am am vss {0.15f*wirescale}
Cw_fa fa vss {0.15f*wirescale}
.ends cp
