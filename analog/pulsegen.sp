* pulsegen
.subckt pulsegen ref inj_en skip pbias pfine coarse4 coarse3 coarse2 coarse1 coarse0 inj smp vdd vss

* reference buffer
Nrb_p rb ref vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nrb_n rb ref vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nrd_p rd rb vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nrd_n rd rb vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}

* skip inverted for the latch, 1 fin each, as it drives two small latch gates and is static
* across a pulse
Nsk_p skipb skip vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nsk_n skipb skip vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}

* enable latch on inj_en and not skip, open while ref is low so that en only moves between pulses;
* the skipb devices match the inj_en devices beside them, so that en's edge keeps its timing
Nel_p3 el_p skipb vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nel_p1 el_p inj_en vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nel_p2 enb ref el_p vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nel_n2 enb rb el_n vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nel_n1 el_n inj_en el_s vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nel_n3 el_s skipb vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nen_p en enb vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nen_n en enb vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nek_p1 ek_p en vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nek_p2 enb rb ek_p vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nek_n2 enb ref ek_n vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nek_n1 ek_n en vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}

* coarse gate select
Ngs0_n gc0 coarse0 pbias vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Ngs0_p gc0 coarse0 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Ngs1_n gc1 coarse1 pbias vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Ngs1_p gc1 coarse1 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Ngs2_n gc2 coarse2 pbias vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Ngs2_p gc2 coarse2 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Ngs3_n gc3 coarse3 pbias vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Ngs3_p gc3 coarse3 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Ngs4_n gc4 coarse4 pbias vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Ngs4_p gc4 coarse4 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}

* replica current, legs of four in series at about a twentieth of each ring_source leg's current
* the legs run continuously into a local diode, because a switched mirror would kick pbias every pulse
Nof1 xof1 pbias vdd vdd pmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nof2 xof2 pbias xof1 vdd pmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nof3 xof3 pbias xof2 vdd pmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nof4 nrep pbias xof3 vdd pmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nc01 xc01 gc0 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nc02 xc02 gc0 xc01 vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nc03 xc03 gc0 xc02 vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nc04 nrep gc0 xc03 vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nc11 xc11 gc1 vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nc12 xc12 gc1 xc11 vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nc13 xc13 gc1 xc12 vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nc14 nrep gc1 xc13 vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nc21 xc21 gc2 vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nc22 xc22 gc2 xc21 vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nc23 xc23 gc2 xc22 vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nc24 nrep gc2 xc23 vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nc31 xc31 gc3 vdd vdd pmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nc32 xc32 gc3 xc31 vdd pmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nc33 xc33 gc3 xc32 vdd pmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nc34 nrep gc3 xc33 vdd pmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nc41 xc41 gc4 vdd vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nc42 xc42 gc4 xc41 vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nc43 xc43 gc4 xc42 vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nc44 nrep gc4 xc43 vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nf1 xf1 pfine vdd vdd pmos_lvt nfin=5 m=1 delvtrand={mismatch*0.020/sqrt(5*1)*agauss(0,1,1)}
Nf2 xf2 pfine xf1 vdd pmos_lvt nfin=5 m=1 delvtrand={mismatch*0.020/sqrt(5*1)*agauss(0,1,1)}
Nf3 xf3 pfine xf2 vdd pmos_lvt nfin=5 m=1 delvtrand={mismatch*0.020/sqrt(5*1)*agauss(0,1,1)}
Nf4 nrep pfine xf3 vdd pmos_lvt nfin=5 m=1 delvtrand={mismatch*0.020/sqrt(5*1)*agauss(0,1,1)}
Nrep nrep nrep vss vss nmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}

* starved stage, twice the replica current into the timing node
Npre s rd vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nsw s rd m1 vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nmir m1 nrep vss vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
* timing capacitor sets the starved part of the width
Ncap vss s vss vss nmos_lvt nfin=8 m=14 delvtrand={mismatch*0.020/sqrt(8*14)*agauss(0,1,1)}

* fixed delay of two inverters; the two 1-fin inverters that followed them made the pulse too long
* for a slow ring B's last edge to pass the buffer at tt and ff
Nsb_p sb s vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nsb_n sb s vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nss_p ss sb vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nss_n ss sb vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}

* pulse gate
Nna_p1 pn rd vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nna_p2 pn ss vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nna_p3 pn en vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nna_n1 pn rd na1 vss nmos_lvt nfin=12 m=1 delvtrand={mismatch*0.020/sqrt(12*1)*agauss(0,1,1)}
Nna_n2 na1 ss na2 vss nmos_lvt nfin=12 m=1 delvtrand={mismatch*0.020/sqrt(12*1)*agauss(0,1,1)}
Nna_n3 na2 en vss vss nmos_lvt nfin=12 m=1 delvtrand={mismatch*0.020/sqrt(12*1)*agauss(0,1,1)}

* tapered driver into the 768 fins of ring B's four switch gates, edges of 10 to 16 ps at tt and ff;
* a slow inj edge would turn this generator's own noise into timing jitter of the forced state
Nba_p pa pn vdd vdd pmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nba_n pa pn vss vss nmos_lvt nfin=6 m=1 delvtrand={mismatch*0.020/sqrt(6*1)*agauss(0,1,1)}
Nbb_p pb pa vdd vdd pmos_lvt nfin=24 m=1 delvtrand={mismatch*0.020/sqrt(24*1)*agauss(0,1,1)}
Nbb_n pb pa vss vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Ndr_p inj pb vdd vdd pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Ndr_n inj pb vss vss nmos_lvt nfin=20 m=2 delvtrand={mismatch*0.020/sqrt(20*2)*agauss(0,1,1)}

* sample clock from its own nand of ref and ss, without en, so that smp runs while skip holds the
* pulse off; taken from ref rather than rd it rises two inverters earlier, which centres its skew on
* ring B's lock-phase fall, and it no longer sees rd slow down when en moves the pulse nand's stack
Nsn_p1 sn ref vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nsn_p2 sn ss vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nsn_n1 sn ref sn1 vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nsn_n2 sn1 ss vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}

* 5/4-fin inverter into the flop's 20-fin tail
Nsmp_p smp sn vdd vdd pmos_lvt nfin=5 m=1 delvtrand={mismatch*0.020/sqrt(5*1)*agauss(0,1,1)}
Nsmp_n smp sn vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}

* rd keeps the 2/4-fin gate load of the sample clock's former nand, so that the pulse keeps its
* timing
Nrl_p vdd rd vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nrl_n vss rd vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}

* wire loads
Cw_rb rb vss {0.15f*wirescale}
Cw_rd rd vss {0.15f*wirescale}
Cw_el_p el_p vss {0.15f*wirescale}
Cw_enb enb vss {0.15f*wirescale}
Cw_el_n el_n vss {0.15f*wirescale}
Cw_en en vss {0.15f*wirescale}
Cw_ek_p ek_p vss {0.15f*wirescale}
Cw_ek_n ek_n vss {0.15f*wirescale}
Cw_gc0 gc0 vss {0.15f*wirescale}
Cw_gc1 gc1 vss {0.15f*wirescale}
Cw_gc2 gc2 vss {0.15f*wirescale}
Cw_gc3 gc3 vss {0.15f*wirescale}
Cw_gc4 gc4 vss {0.15f*wirescale}
Cw_xof1 xof1 vss {0.15f*wirescale}
Cw_xof2 xof2 vss {0.15f*wirescale}
Cw_xof3 xof3 vss {0.15f*wirescale}
Cw_nrep nrep vss {0.15f*wirescale}
Cw_xc01 xc01 vss {0.15f*wirescale}
Cw_xc02 xc02 vss {0.15f*wirescale}
Cw_xc03 xc03 vss {0.15f*wirescale}
Cw_xc11 xc11 vss {0.15f*wirescale}
Cw_xc12 xc12 vss {0.15f*wirescale}
Cw_xc13 xc13 vss {0.15f*wirescale}
Cw_xc21 xc21 vss {0.15f*wirescale}
Cw_xc22 xc22 vss {0.15f*wirescale}
Cw_xc23 xc23 vss {0.15f*wirescale}
Cw_xc31 xc31 vss {0.15f*wirescale}
Cw_xc32 xc32 vss {0.15f*wirescale}
Cw_xc33 xc33 vss {0.15f*wirescale}
Cw_xc41 xc41 vss {0.15f*wirescale}
Cw_xc42 xc42 vss {0.15f*wirescale}
Cw_xc43 xc43 vss {0.15f*wirescale}
Cw_xf1 xf1 vss {0.15f*wirescale}
Cw_xf2 xf2 vss {0.15f*wirescale}
Cw_xf3 xf3 vss {0.15f*wirescale}
Cw_s s vss {0.15f*wirescale}
Cw_m1 m1 vss {0.15f*wirescale}
Cw_sb sb vss {0.15f*wirescale}
Cw_ss ss vss {0.15f*wirescale}
Cw_pn pn vss {0.15f*wirescale}
Cw_pa pa vss {0.15f*wirescale}
Cw_pb pb vss {0.15f*wirescale}
Cw_na1 na1 vss {0.15f*wirescale}
Cw_na2 na2 vss {0.15f*wirescale}
Cw_skipb skipb vss {0.15f*wirescale}
Cw_el_s el_s vss {0.15f*wirescale}
Cw_sn sn vss {0.15f*wirescale}
Cw_sn1 sn1 vss {0.15f*wirescale}
.ends
