* divider_model
.subckt divider_model clk ratio4 ratio3 ratio2 ratio1 ratio0 div vdd vss

* inputs at mid-supply
.model divider_sense adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=1p fall_delay=1p)
Asense [clk ratio4 ratio3 ratio2 ratio1 ratio0] [dclk d4 d3 d2 d1 d0] divider_sense

* one counter a ratio, the code selects one, div high for one clk period
* native event models roll back with a rejected time step, which d_cosim cannot
.model divider_match d_and(rise_delay=1p fall_delay=1p input_load=1f)
.model divider_pick d_or(rise_delay=1p fall_delay=1p input_load=1f)
.model divider_by14 d_fdiv(div_factor=14 high_cycles=1 i_count=0 rise_delay=5.9p fall_delay=11.2p)
Acount14 dclk count14 divider_by14
Amatch14 [~d4 d3 d2 d1 ~d0 count14] out14 divider_match
.model divider_by15 d_fdiv(div_factor=15 high_cycles=1 i_count=0 rise_delay=5.9p fall_delay=11.2p)
Acount15 dclk count15 divider_by15
Amatch15 [~d4 d3 d2 d1 d0 count15] out15 divider_match
.model divider_by16 d_fdiv(div_factor=16 high_cycles=1 i_count=0 rise_delay=5.9p fall_delay=11.2p)
Acount16 dclk count16 divider_by16
Amatch16 [d4 ~d3 ~d2 ~d1 ~d0 count16] out16 divider_match
.model divider_by17 d_fdiv(div_factor=17 high_cycles=1 i_count=0 rise_delay=5.9p fall_delay=11.2p)
Acount17 dclk count17 divider_by17
Amatch17 [d4 ~d3 ~d2 ~d1 d0 count17] out17 divider_match
.model divider_by18 d_fdiv(div_factor=18 high_cycles=1 i_count=0 rise_delay=5.9p fall_delay=11.2p)
Acount18 dclk count18 divider_by18
Amatch18 [d4 ~d3 ~d2 d1 ~d0 count18] out18 divider_match
.model divider_by19 d_fdiv(div_factor=19 high_cycles=1 i_count=0 rise_delay=5.9p fall_delay=11.2p)
Acount19 dclk count19 divider_by19
Amatch19 [d4 ~d3 ~d2 d1 d0 count19] out19 divider_match
.model divider_by20 d_fdiv(div_factor=20 high_cycles=1 i_count=0 rise_delay=5.9p fall_delay=11.2p)
Acount20 dclk count20 divider_by20
Amatch20 [d4 ~d3 d2 ~d1 ~d0 count20] out20 divider_match
.model divider_by21 d_fdiv(div_factor=21 high_cycles=1 i_count=0 rise_delay=5.9p fall_delay=11.2p)
Acount21 dclk count21 divider_by21
Amatch21 [d4 ~d3 d2 ~d1 d0 count21] out21 divider_match
.model divider_by22 d_fdiv(div_factor=22 high_cycles=1 i_count=0 rise_delay=5.9p fall_delay=11.2p)
Acount22 dclk count22 divider_by22
Amatch22 [d4 ~d3 d2 d1 ~d0 count22] out22 divider_match
.model divider_by23 d_fdiv(div_factor=23 high_cycles=1 i_count=0 rise_delay=5.9p fall_delay=11.2p)
Acount23 dclk count23 divider_by23
Amatch23 [d4 ~d3 d2 d1 d0 count23] out23 divider_match
.model divider_by24 d_fdiv(div_factor=24 high_cycles=1 i_count=0 rise_delay=5.9p fall_delay=11.2p)
Acount24 dclk count24 divider_by24
Amatch24 [d4 d3 ~d2 ~d1 ~d0 count24] out24 divider_match
Apick [out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 out24] ddiv divider_pick

* with the counter delays, div rises 17.9 ps and falls 23.2 ps after clk as the transistor divider does at tt
.model divider_drive dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p input_load=1f)
Adrive [ddiv] [vdiv] divider_drive
Rdrive vdiv div 1k
.ends
