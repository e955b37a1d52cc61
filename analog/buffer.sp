* buffer
.subckt buffer inp inn out vdd vss

* the ring outputs swing from vss to vring, so the input pair is pmos. each
* device of the pair is split between two mirrors, which gives two outputs
* (oa in phase with inp, ob with inn) whose rising and falling edges are alike.

* tail on from vss, as no bias line reaches the buffer; 16 fins for fast mirror nodes
Ntail tail vss vdd vdd pmos_lvt nfin=16 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}

* 8 fins a half: input offset and input load
Npair_pa da inp tail vdd pmos_lvt nfin=8 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Npair_pb ob inp tail vdd pmos_lvt nfin=8 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Npair_na oa inn tail vdd pmos_lvt nfin=8 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Npair_nb db inn tail vdd pmos_lvt nfin=8 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}

* stacked mirrors, 8 fins each: the longer device and the area cut the mirror share of the offset
Nmira_d1 da da ka vss nmos_lvt nfin=8 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nmira_d2 ka da vss vss nmos_lvt nfin=8 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nmira_o1 oa da la vss nmos_lvt nfin=8 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nmira_o2 la da vss vss nmos_lvt nfin=8 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nmirb_d1 db db kb vss nmos_lvt nfin=8 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nmirb_d2 kb db vss vss nmos_lvt nfin=8 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nmirb_o1 ob db lb vss nmos_lvt nfin=8 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nmirb_o2 lb db vss vss nmos_lvt nfin=8 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}

* restoring inverters, 4 fins: fast edges into the driver
Nresa_p ya oa vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nresa_n ya oa vss vss nmos_lvt nfin=4 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nresb_p yb ob vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nresb_n yb ob vss vss nmos_lvt nfin=4 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}

* cross-coupled pair, 2 fins: half the restoring inverters, so it never holds a state
Nxa_p ya yb vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nxa_n ya yb vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nxb_p yb ya vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nxb_n yb ya vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}

* driver, 10 and 8 fins: equal rise and fall into ring b's 5 fF and divider
Ndrv_p out ya vdd vdd pmos_lvt nfin=10 delvtrand={mismatch*0.020/sqrt(10*1)*agauss(0,1,1)}
Ndrv_n out ya vss vss nmos_lvt nfin=8 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}

* wire loads
Cw_tail tail vss {0.15f*wirescale}
Cw_da da vss {0.15f*wirescale}
Cw_db db vss {0.15f*wirescale}
Cw_oa oa vss {0.15f*wirescale}
Cw_ob ob vss {0.15f*wirescale}
Cw_ka ka vss {0.15f*wirescale}
Cw_kb kb vss {0.15f*wirescale}
Cw_la la vss {0.15f*wirescale}
Cw_lb lb vss {0.15f*wirescale}
Cw_ya ya vss {0.15f*wirescale}
Cw_yb yb vss {0.15f*wirescale}
.ends
