* divider
.subckt divider clk ratio4 ratio3 ratio2 ratio1 ratio0 div vdd vss

* four 2/3 cells in a ripple chain. cell k divides by three once a period, when
* ratio bit k is set and cells k to 3 are all high, so the period is 16 + ratio[3:0].
* ratio4 low holds cell 3 high, which leaves 8 + ratio[2:0] for 14 and 15.

* in each nmos stack a ratio bit sits next to the dynamic node and the input that
* moves while the clock is high sits next to vss. a stack node cut off by a low
* ratio bit otherwise keeps its charge and shares it into the node late in a long
* clock phase, which glitched p0 at 3.2 GHz.

* cell 0 toggle flop, 2 fins a device: ratios 15 and 23 still divide at 9 GHz at ss
Np0a_pq p0u1 p0 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np0a_pe p0u2 div p0u1 vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np0a_pr p0u2 ratio0 p0u1 vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np0a_pc p0a clk p0u2 vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np0a_nq p0a p0 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np0a_ne p0d1 div vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np0a_nr p0a ratio0 p0d1 vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np0b_p p0b clk vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np0b_n p0b p0a p0bs vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np0b_c p0bs clk vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np0q_p p0 p0b vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np0q_c p0 clk p0qs vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np0q_n p0qs p0b vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}

* cell 0 swallow flop, whose inverted output is div: its rising edge is one
* flop and one inverter after a clk edge for every ratio
Ne0a_p0 e0u p3 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne0a_p1 e0u p2 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne0a_p2 e0u p1 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne0a_p3 e0u p0 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne0a_pc e0a clk e0u vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne0a_n0 e0a p3 e0d1 vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne0a_n1 e0d1 p2 e0d2 vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne0a_n2 e0d2 p1 e0d3 vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne0a_n3 e0d3 p0 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne0b_p e0b clk vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne0b_n e0b e0a e0bs vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne0b_c e0bs clk vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne0q_p eb0 e0b vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne0q_c eb0 clk e0qs vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne0q_n e0qs e0b vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
* 3 fins: div drives the pfd and 1 fF of wire
Ne0i_p div eb0 vdd vdd pmos_lvt nfin=3 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Ne0i_n div eb0 vss vss nmos_lvt nfin=3 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}

* cell 1, clocked by p0, 2 fins as in cell 0
Np1a_pq p1u1 p1 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np1a_pe p1u2 e1 p1u1 vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np1a_pc p1a p0 p1u2 vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np1a_nq p1a p1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np1a_ne p1a e1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np1b_p p1b p0 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np1b_n p1b p1a p1bs vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np1b_c p1bs p0 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np1q_p p1 p1b vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np1q_c p1 p0 p1qs vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np1q_n p1qs p1b vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1a_p0 e1u p3 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1a_p1 e1u p2 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1a_p2 e1u p1 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1a_p3 e1u ratio1 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1a_pc e1a p0 e1u vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1a_n0 e1a ratio1 e1d1 vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1a_n1 e1d1 p3 e1d2 vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1a_n2 e1d2 p2 e1d3 vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1a_n3 e1d3 p1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1b_p e1b p0 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1b_n e1b e1a e1bs vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1b_c e1bs p0 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1q_p eb1 e1b vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1q_c eb1 p0 e1qs vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1q_n e1qs e1b vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1i_p e1 eb1 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne1i_n e1 eb1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}

* cell 2, clocked by p1, 2 fins as in cell 0
Np2a_pq p2u1 p2 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np2a_pe p2u2 e2 p2u1 vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np2a_pc p2a p1 p2u2 vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np2a_nq p2a p2 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np2a_ne p2a e2 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np2b_p p2b p1 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np2b_n p2b p2a p2bs vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np2b_c p2bs p1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np2q_p p2 p2b vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np2q_c p2 p1 p2qs vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np2q_n p2qs p2b vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne2a_p0 e2u p3 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne2a_p1 e2u p2 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne2a_p2 e2u ratio2 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne2a_pc e2a p1 e2u vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne2a_n0 e2a ratio2 e2d1 vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne2a_n1 e2d1 p3 e2d2 vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne2a_n2 e2d2 p2 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne2b_p e2b p1 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne2b_n e2b e2a e2bs vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne2b_c e2bs p1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne2q_p eb2 e2b vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne2q_c eb2 p1 e2qs vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne2q_n e2qs e2b vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne2i_p e2 eb2 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne2i_n e2 eb2 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}

* cell 3, clocked by p2, 2 fins as in cell 0
Np3a_pq p3u1 p3 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np3a_pr p3u1 ratio4 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np3a_pe p3u2 e3 p3u1 vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np3a_pc p3a p2 p3u2 vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np3a_nq p3d1 p3 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np3a_nr p3a ratio4 p3d1 vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np3a_ne p3a e3 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np3b_p p3b p2 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np3b_n p3b p3a p3bs vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np3b_c p3bs p2 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np3q_p p3 p3b vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np3q_c p3 p2 p3qs vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Np3q_n p3qs p3b vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne3a_p0 e3u p3 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne3a_p1 e3u ratio4 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne3a_p2 e3u ratio3 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne3a_pc e3a p2 e3u vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne3a_n0 e3a ratio4 e3d1 vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne3a_n1 e3d1 ratio3 e3d2 vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne3a_n2 e3d2 p3 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne3b_p e3b p2 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne3b_n e3b e3a e3bs vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne3b_c e3bs p2 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne3q_p eb3 e3b vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne3q_c eb3 p2 e3qs vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne3q_n e3qs e3b vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne3i_p e3 eb3 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ne3i_n e3 eb3 vss vss nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}

* wire loads
Cw_e0a e0a vss {0.15f*wirescale}
Cw_e0b e0b vss {0.15f*wirescale}
Cw_e0bs e0bs vss {0.15f*wirescale}
Cw_e0d1 e0d1 vss {0.15f*wirescale}
Cw_e0d2 e0d2 vss {0.15f*wirescale}
Cw_e0d3 e0d3 vss {0.15f*wirescale}
Cw_e0qs e0qs vss {0.15f*wirescale}
Cw_e0u e0u vss {0.15f*wirescale}
Cw_e1 e1 vss {0.15f*wirescale}
Cw_e1a e1a vss {0.15f*wirescale}
Cw_e1b e1b vss {0.15f*wirescale}
Cw_e1bs e1bs vss {0.15f*wirescale}
Cw_e1d1 e1d1 vss {0.15f*wirescale}
Cw_e1d2 e1d2 vss {0.15f*wirescale}
Cw_e1d3 e1d3 vss {0.15f*wirescale}
Cw_e1qs e1qs vss {0.15f*wirescale}
Cw_e1u e1u vss {0.15f*wirescale}
Cw_e2 e2 vss {0.15f*wirescale}
Cw_e2a e2a vss {0.15f*wirescale}
Cw_e2b e2b vss {0.15f*wirescale}
Cw_e2bs e2bs vss {0.15f*wirescale}
Cw_e2d1 e2d1 vss {0.15f*wirescale}
Cw_e2d2 e2d2 vss {0.15f*wirescale}
Cw_e2qs e2qs vss {0.15f*wirescale}
Cw_e2u e2u vss {0.15f*wirescale}
Cw_e3 e3 vss {0.15f*wirescale}
Cw_e3a e3a vss {0.15f*wirescale}
Cw_e3b e3b vss {0.15f*wirescale}
Cw_e3bs e3bs vss {0.15f*wirescale}
Cw_e3d1 e3d1 vss {0.15f*wirescale}
Cw_e3d2 e3d2 vss {0.15f*wirescale}
Cw_e3qs e3qs vss {0.15f*wirescale}
Cw_e3u e3u vss {0.15f*wirescale}
Cw_eb0 eb0 vss {0.15f*wirescale}
Cw_eb1 eb1 vss {0.15f*wirescale}
Cw_eb2 eb2 vss {0.15f*wirescale}
Cw_eb3 eb3 vss {0.15f*wirescale}
Cw_p0 p0 vss {0.15f*wirescale}
Cw_p0a p0a vss {0.15f*wirescale}
Cw_p0b p0b vss {0.15f*wirescale}
Cw_p0bs p0bs vss {0.15f*wirescale}
Cw_p0d1 p0d1 vss {0.15f*wirescale}
Cw_p0qs p0qs vss {0.15f*wirescale}
Cw_p0u1 p0u1 vss {0.15f*wirescale}
Cw_p0u2 p0u2 vss {0.15f*wirescale}
Cw_p1 p1 vss {0.15f*wirescale}
Cw_p1a p1a vss {0.15f*wirescale}
Cw_p1b p1b vss {0.15f*wirescale}
Cw_p1bs p1bs vss {0.15f*wirescale}
Cw_p1qs p1qs vss {0.15f*wirescale}
Cw_p1u1 p1u1 vss {0.15f*wirescale}
Cw_p1u2 p1u2 vss {0.15f*wirescale}
Cw_p2 p2 vss {0.15f*wirescale}
Cw_p2a p2a vss {0.15f*wirescale}
Cw_p2b p2b vss {0.15f*wirescale}
Cw_p2bs p2bs vss {0.15f*wirescale}
Cw_p2qs p2qs vss {0.15f*wirescale}
Cw_p2u1 p2u1 vss {0.15f*wirescale}
Cw_p2u2 p2u2 vss {0.15f*wirescale}
Cw_p3 p3 vss {0.15f*wirescale}
Cw_p3a p3a vss {0.15f*wirescale}
Cw_p3b p3b vss {0.15f*wirescale}
Cw_p3bs p3bs vss {0.15f*wirescale}
Cw_p3d1 p3d1 vss {0.15f*wirescale}
Cw_p3qs p3qs vss {0.15f*wirescale}
Cw_p3u1 p3u1 vss {0.15f*wirescale}
Cw_p3u2 p3u2 vss {0.15f*wirescale}
.ends
