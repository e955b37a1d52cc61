* track
.subckt track smp outp late vdd vss

* sense amplifier, clocked by smp alone and precharged by its own pmos inputs while smp is low
* the 7:5 input ratio against a device held at vss puts the threshold at 0.15 to 0.19 V, near mid swing
Nina sa outp vdd vdd pmos_lvt nfin=7 m=1 delvtrand={mismatch*0.020/sqrt(7*1)*agauss(0,1,1)}
Ninb sb vss vdd vdd pmos_lvt nfin=5 m=1 delvtrand={mismatch*0.020/sqrt(5*1)*agauss(0,1,1)}
Nlpa sa sb vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nlpb sb sa vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
* latch pulls the loser below the nand threshold against a full-on input
Nlna sa sb tail vss nmos_lvt nfin=10 m=1 delvtrand={mismatch*0.020/sqrt(10*1)*agauss(0,1,1)}
Nlnb sb sa tail vss nmos_lvt nfin=10 m=1 delvtrand={mismatch*0.020/sqrt(10*1)*agauss(0,1,1)}
* a strong tail decides within a few ps of the smp edge
Ntail tail smp vss vss nmos_lvt nfin=20 m=1 delvtrand={mismatch*0.020/sqrt(20*1)*agauss(0,1,1)}

* nand latch, qa low after a high sample
Nqa_p1 qa sb vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nqa_p2 qa qb vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nqa_n2 qa sb qa_x vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nqa_n1 qa_x qb vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nqb_p1 qb sa vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nqb_p2 qb qa vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nqb_n2 qb sa qb_x vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nqb_n1 qb_x qa vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}

* output
Nout_p late qa vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nout_n late qa vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}

Cw_sa sa vss {0.15f*wirescale}
Cw_sb sb vss {0.15f*wirescale}
Cw_tail tail vss {0.15f*wirescale}
Cw_qa qa vss {0.15f*wirescale}
Cw_qb qb vss {0.15f*wirescale}
Cw_qa_x qa_x vss {0.15f*wirescale}
Cw_qb_x qb_x vss {0.15f*wirescale}
.ends
