* ==============================================================================
* deserialiser.sp -- behavioural view of the deserialiser, not signed off
* ==============================================================================

.subckt deserialiser d_even d_odd e_even clk0 clk180 clk_3g clk_1g5
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout clk_word vdd vss
Ain  [d_even d_odd e_even clk0 clk180 clk_3g clk_1g5] [de do ee c0 c180 c3 c15] level_in

* even bits and errors at clk180, odd bits at clk0
Ae0  de  c180 null null e0 nq1  stage
Ae1  e0  c180 null null e1 nq2  stage
Ae2  e1  c180 null null e2 nq3  stage
Ae3  e2  c180 null null e3 nq4  stage
Ax0  ee  c180 null null x0 nq5  stage
Ao0  do  c0   null null o0 nq6  stage
Ao1  o0  c0   null null o1 nq7  stage
Ao2  o1  c0   null null o2 nq8  stage
Ao3  o2  c0   null null o3 nq9  stage

* word load on one clk180 edge in four, when both divided clocks are high
Aph  [c3 c15] phase and_gate
Ald  [c180 phase] load and_gate
Aw0  e3 load null null w0 nq10 stage
Aw1  o3 load null null w1 nq11 stage
Aw2  e2 load null null w2 nq12 stage
Aw3  o2 load null null w3 nq13 stage
Aw4  e1 load null null w4 nq14 stage
Aw5  o1 load null null w5 nq15 stage
Aw6  e0 load null null w6 nq16 stage
Aw7  o0 load null null w7 nq17 stage
Awx  x0 load null null wx nq18 stage

* word clock rises one clk180 cycle after the load
Ak1  phase c180 null null k1 nq19 stage
Ak2  k1    c180 null null k2 nq20 stage
Aout [w7 w6 w5 w4 w3 w2 w1 w0 wx k2] [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout clk_word] drive

.model level_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model stage    d_dff(clk_delay=10p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model and_gate d_and(rise_delay=1p fall_delay=1p)
.model drive    dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends deserialiser
