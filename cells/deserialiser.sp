* ==============================================================================
* deserialiser.sp -- 1:8 deserialiser with error bit, dynamic latches
* ==============================================================================

.subckt deserialiser d_even d_odd e_even clk0 clk180 clk_3g clk_1g5
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout clk_word vdd vss

* Every latch is a clocked inverter (C2MOS) holding its output on the node
* capacitance for at most 333 ps.

* ------------------------------------------------------------------------------
* Clock complements
* ------------------------------------------------------------------------------

Ninv3_p         clk_3g_b    clk_3g      vdd         vdd  pmos_lvt  l=20n nfin=2   $ eight latch clock gates
Ninv3_n         clk_3g_b    clk_3g      vss         vss  nmos_lvt  l=20n nfin=2   $ eight latch clock gates
Ninv15_p        clk_1g5_b   clk_1g5     vdd         vdd  pmos_lvt  l=20n nfin=2   $ thirteen latch clock gates
Ninv15_n        clk_1g5_b   clk_1g5     vss         vss  nmos_lvt  l=20n nfin=2   $ thirteen latch clock gates

* ------------------------------------------------------------------------------
* Retiming of the even half
* ------------------------------------------------------------------------------

* d_even and e_even change 40 to 60 ps after clk0 rises, too close to the
* clk_3g edges that follow clk0 by the divider delay. A latch open while clk0 is
* low moves them to the clk180 timing, so both halves are stable around every
* clk_3g edge and each even bit is captured together with the odd bit after it.
Nret_e_dp       ret_e_up    d_even      vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, a 6 GHz data latch
Nret_e_cp       ret_e       clk0        ret_e_up    vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
Nret_e_cn       ret_e       clk180      ret_e_dn    vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
Nret_e_dn       ret_e_dn    d_even      vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, a 6 GHz data latch
Nret_x_dp       ret_x_up    e_even      vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, a 6 GHz data latch
Nret_x_cp       ret_x       clk0        ret_x_up    vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
Nret_x_cn       ret_x       clk180      ret_x_dn    vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
Nret_x_dn       ret_x_dn    e_even      vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, a 6 GHz data latch

* ------------------------------------------------------------------------------
* Split to 3 GHz
* ------------------------------------------------------------------------------

* A flip-flop on clk_3g rising (m3 then s3) takes the older pair, a latch open
* while clk_3g is high (t3) the newer one. Both outputs then hold from the
* middle of one clk_3g period to the end of the next.
Ne_m3_dp        e_m3_up     ret_e       vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 3 GHz
Ne_m3_cp        e_m3        clk_3g      e_m3_up     vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_m3_cn        e_m3        clk_3g_b    e_m3_dn     vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_m3_dn        e_m3_dn     ret_e       vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 3 GHz
Ne_s3_dp        e_s3_up     e_m3        vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 3 GHz
Ne_s3_cp        e_s3        clk_3g_b    e_s3_up     vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_s3_cn        e_s3        clk_3g      e_s3_dn     vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_s3_dn        e_s3_dn     e_m3        vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 3 GHz
Ne_t3_dp        e_t3_up     ret_e       vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 3 GHz
Ne_t3_cp        e_t3        clk_3g_b    e_t3_up     vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_t3_cn        e_t3        clk_3g      e_t3_dn     vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_t3_dn        e_t3_dn     ret_e       vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 3 GHz
No_m3_dp        o_m3_up     d_odd       vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 3 GHz
No_m3_cp        o_m3        clk_3g      o_m3_up     vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
No_m3_cn        o_m3        clk_3g_b    o_m3_dn     vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
No_m3_dn        o_m3_dn     d_odd       vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 3 GHz
No_s3_dp        o_s3_up     o_m3        vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 3 GHz
No_s3_cp        o_s3        clk_3g_b    o_s3_up     vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
No_s3_cn        o_s3        clk_3g      o_s3_dn     vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
No_s3_dn        o_s3_dn     o_m3        vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 3 GHz
No_t3_dp        o_t3_up     d_odd       vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 3 GHz
No_t3_cp        o_t3        clk_3g_b    o_t3_up     vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
No_t3_cn        o_t3        clk_3g      o_t3_dn     vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
No_t3_dn        o_t3_dn     d_odd       vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 3 GHz
Nx_t3_dp        x_t3_up     ret_x       vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 3 GHz
Nx_t3_cp        x_t3        clk_3g_b    x_t3_up     vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
Nx_t3_cn        x_t3        clk_3g      x_t3_dn     vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
Nx_t3_dn        x_t3_dn     ret_x       vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 3 GHz

* ------------------------------------------------------------------------------
* Split to 1.5 GHz
* ------------------------------------------------------------------------------

* The same pattern on clk_1g5, which changes just after clk_3g falls. All
* nine word bits are then stable from one clk_3g period after a clk_1g5 rising
* edge to the next clk_1g5 rising edge. Oldest to newest, a word is taken
* from s3 then s15, t3 then s15, s3 then t15 and t3 then t15. The even half
* gives dout0, dout2, dout4 and dout6, the odd half the odd outputs, and eout
* comes through the same path as dout6.
Ne_s3_m15_dp    e_s3_m15_up e_s3        vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
Ne_s3_m15_cp    e_s3_m15    clk_1g5     e_s3_m15_up vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_s3_m15_cn    e_s3_m15    clk_1g5_b   e_s3_m15_dn vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_s3_m15_dn    e_s3_m15_dn e_s3        vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
Ne_s3_s15_dp    e_s3_s15_up e_s3_m15    vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
Ne_s3_s15_cp    e_s3_s15    clk_1g5_b   e_s3_s15_up vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_s3_s15_cn    e_s3_s15    clk_1g5     e_s3_s15_dn vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_s3_s15_dn    e_s3_s15_dn e_s3_m15    vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
Ne_s3_t15_dp    e_s3_t15_up e_s3        vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
Ne_s3_t15_cp    q4          clk_1g5_b   e_s3_t15_up vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_s3_t15_cn    q4          clk_1g5     e_s3_t15_dn vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_s3_t15_dn    e_s3_t15_dn e_s3        vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
Ne_t3_m15_dp    e_t3_m15_up e_t3        vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
Ne_t3_m15_cp    e_t3_m15    clk_1g5     e_t3_m15_up vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_t3_m15_cn    e_t3_m15    clk_1g5_b   e_t3_m15_dn vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_t3_m15_dn    e_t3_m15_dn e_t3        vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
Ne_t3_s15_dp    e_t3_s15_up e_t3_m15    vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
Ne_t3_s15_cp    q2          clk_1g5_b   e_t3_s15_up vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_t3_s15_cn    q2          clk_1g5     e_t3_s15_dn vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_t3_s15_dn    e_t3_s15_dn e_t3_m15    vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
Ne_t3_t15_dp    e_t3_t15_up e_t3        vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
Ne_t3_t15_cp    e_t3_t15    clk_1g5_b   e_t3_t15_up vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_t3_t15_cn    e_t3_t15    clk_1g5     e_t3_t15_dn vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
Ne_t3_t15_dn    e_t3_t15_dn e_t3        vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
No_s3_m15_dp    o_s3_m15_up o_s3        vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
No_s3_m15_cp    o_s3_m15    clk_1g5     o_s3_m15_up vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
No_s3_m15_cn    o_s3_m15    clk_1g5_b   o_s3_m15_dn vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
No_s3_m15_dn    o_s3_m15_dn o_s3        vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
No_s3_s15_dp    o_s3_s15_up o_s3_m15    vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
No_s3_s15_cp    q1          clk_1g5_b   o_s3_s15_up vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
No_s3_s15_cn    q1          clk_1g5     o_s3_s15_dn vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
No_s3_s15_dn    o_s3_s15_dn o_s3_m15    vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
No_s3_t15_dp    o_s3_t15_up o_s3        vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
No_s3_t15_cp    o_s3_t15    clk_1g5_b   o_s3_t15_up vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
No_s3_t15_cn    o_s3_t15    clk_1g5     o_s3_t15_dn vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
No_s3_t15_dn    o_s3_t15_dn o_s3        vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
No_t3_m15_dp    o_t3_m15_up o_t3        vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
No_t3_m15_cp    o_t3_m15    clk_1g5     o_t3_m15_up vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
No_t3_m15_cn    o_t3_m15    clk_1g5_b   o_t3_m15_dn vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
No_t3_m15_dn    o_t3_m15_dn o_t3        vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
No_t3_s15_dp    o_t3_s15_up o_t3_m15    vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
No_t3_s15_cp    o_t3_s15    clk_1g5_b   o_t3_s15_up vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
No_t3_s15_cn    o_t3_s15    clk_1g5     o_t3_s15_dn vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
No_t3_s15_dn    o_t3_s15_dn o_t3_m15    vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
No_t3_t15_dp    o_t3_t15_up o_t3        vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
No_t3_t15_cp    q7          clk_1g5_b   o_t3_t15_up vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
No_t3_t15_cn    q7          clk_1g5     o_t3_t15_dn vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
No_t3_t15_dn    o_t3_t15_dn o_t3        vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
Nx_t15_dp       x_t15_up    x_t3        vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
Nx_t15_cp       x_t15       clk_1g5_b   x_t15_up    vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
Nx_t15_cn       x_t15       clk_1g5     x_t15_dn    vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
Nx_t15_dn       x_t15_dn    x_t3        vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz

* ------------------------------------------------------------------------------
* Output polarity
* ------------------------------------------------------------------------------

* Every latch inverts, so the five paths with an odd count get an inverter.
Nout0_p         dout0       e_s3_s15    vdd         vdd  pmos_lvt  l=20n nfin=4   $ restores polarity, drives the logic pin and wire
Nout0_n         dout0       e_s3_s15    vss         vss  nmos_lvt  l=20n nfin=4   $ restores polarity, drives the logic pin and wire
Nout3_p         dout3       o_t3_s15    vdd         vdd  pmos_lvt  l=20n nfin=4   $ restores polarity, drives the logic pin and wire
Nout3_n         dout3       o_t3_s15    vss         vss  nmos_lvt  l=20n nfin=4   $ restores polarity, drives the logic pin and wire
Nout5_p         dout5       o_s3_t15    vdd         vdd  pmos_lvt  l=20n nfin=4   $ restores polarity, drives the logic pin and wire
Nout5_n         dout5       o_s3_t15    vss         vss  nmos_lvt  l=20n nfin=4   $ restores polarity, drives the logic pin and wire
Nout6_p         dout6       e_t3_t15    vdd         vdd  pmos_lvt  l=20n nfin=4   $ restores polarity, drives the logic pin and wire
Nout6_n         dout6       e_t3_t15    vss         vss  nmos_lvt  l=20n nfin=4   $ restores polarity, drives the logic pin and wire
Noute_p         eout        x_t15       vdd         vdd  pmos_lvt  l=20n nfin=4   $ restores polarity, drives the logic pin and wire
Noute_n         eout        x_t15       vss         vss  nmos_lvt  l=20n nfin=4   $ restores polarity, drives the logic pin and wire

* The latches of these four outputs hold their bit on the output node, so each
* gets two static stages in front of the 10 fF of the logic's pin and wire.
Nbuf1_ap         qb1         q1          vdd         vdd  pmos_lvt  l=20n nfin=1   $ light load on the storage node
Nbuf1_an         qb1         q1          vss         vss  nmos_lvt  l=20n nfin=1   $ light load on the storage node
Nbuf1_bp         dout1       qb1         vdd         vdd  pmos_lvt  l=20n nfin=4   $ drives the logic pin and wire
Nbuf1_bn         dout1       qb1         vss         vss  nmos_lvt  l=20n nfin=4   $ drives the logic pin and wire
Nbuf2_ap         qb2         q2          vdd         vdd  pmos_lvt  l=20n nfin=1   $ light load on the storage node
Nbuf2_an         qb2         q2          vss         vss  nmos_lvt  l=20n nfin=1   $ light load on the storage node
Nbuf2_bp         dout2       qb2         vdd         vdd  pmos_lvt  l=20n nfin=4   $ drives the logic pin and wire
Nbuf2_bn         dout2       qb2         vss         vss  nmos_lvt  l=20n nfin=4   $ drives the logic pin and wire
Nbuf4_ap         qb4         q4          vdd         vdd  pmos_lvt  l=20n nfin=1   $ light load on the storage node
Nbuf4_an         qb4         q4          vss         vss  nmos_lvt  l=20n nfin=1   $ light load on the storage node
Nbuf4_bp         dout4       qb4         vdd         vdd  pmos_lvt  l=20n nfin=4   $ drives the logic pin and wire
Nbuf4_bn         dout4       qb4         vss         vss  nmos_lvt  l=20n nfin=4   $ drives the logic pin and wire
Nbuf7_ap         qb7         q7          vdd         vdd  pmos_lvt  l=20n nfin=1   $ light load on the storage node
Nbuf7_an         qb7         q7          vss         vss  nmos_lvt  l=20n nfin=1   $ light load on the storage node
Nbuf7_bp         dout7       qb7         vdd         vdd  pmos_lvt  l=20n nfin=4   $ drives the logic pin and wire
Nbuf7_bn         dout7       qb7         vss         vss  nmos_lvt  l=20n nfin=4   $ drives the logic pin and wire

* ------------------------------------------------------------------------------
* Word clock
* ------------------------------------------------------------------------------

* clk_1g5 is sampled on the clk_3g rising edge about three quarters into the
* word, which puts the clk_word rising edge in the middle of the window where
* all outputs are stable.
Nword_dp        word_up     clk_1g5_b   vdd         vdd  pmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
Nword_cp        word_n      clk_3g_b    word_up     vdd  pmos_lvt  l=20n nfin=1   $ in series with the data device
Nword_cn        word_n      clk_3g      word_dn     vss  nmos_lvt  l=20n nfin=1   $ in series with the data device
Nword_dn        word_dn     clk_1g5_b   vss         vss  nmos_lvt  l=20n nfin=1   $ minimum, 1.5 GHz
Nword_buf_p     clk_word    word_n      vdd         vdd  pmos_lvt  l=20n nfin=4   $ drives the logic's word clock pin and wire
Nword_buf_n     clk_word    word_n      vss         vss  nmos_lvt  l=20n nfin=4   $ drives the logic's word clock pin and wire

* ------------------------------------------------------------------------------
* Storage node bleeds
* ------------------------------------------------------------------------------

* A closed latch leaves its output and both stack nodes connected to nothing
* but off devices, and with the whole clock path in the deck the operating
* point then fails at ss_cold. 30 Mohm from each such node to the rail it
* normally sits near fixes it, and droops a stored one on an output by about
* 15 mV over 333 ps.
Rbleed_ret_e       ret_e       vss  {30meg*rscale}
Rbleed_ret_x       ret_x       vss  {30meg*rscale}
Rbleed_e_m3        e_m3        vss  {30meg*rscale}
Rbleed_e_s3        e_s3        vss  {30meg*rscale}
Rbleed_e_t3        e_t3        vss  {30meg*rscale}
Rbleed_o_m3        o_m3        vss  {30meg*rscale}
Rbleed_o_s3        o_s3        vss  {30meg*rscale}
Rbleed_o_t3        o_t3        vss  {30meg*rscale}
Rbleed_x_t3        x_t3        vss  {30meg*rscale}
Rbleed_e_s3_m15    e_s3_m15    vss  {30meg*rscale}
Rbleed_e_s3_s15    e_s3_s15    vss  {30meg*rscale}
Rbleed_q4          q4          vss  {30meg*rscale}
Rbleed_e_t3_m15    e_t3_m15    vss  {30meg*rscale}
Rbleed_q2          q2          vss  {30meg*rscale}
Rbleed_e_t3_t15    e_t3_t15    vss  {30meg*rscale}
Rbleed_o_s3_m15    o_s3_m15    vss  {30meg*rscale}
Rbleed_q1          q1          vss  {30meg*rscale}
Rbleed_o_s3_t15    o_s3_t15    vss  {30meg*rscale}
Rbleed_o_t3_m15    o_t3_m15    vss  {30meg*rscale}
Rbleed_o_t3_s15    o_t3_s15    vss  {30meg*rscale}
Rbleed_q7          q7          vss  {30meg*rscale}
Rbleed_x_t15       x_t15       vss  {30meg*rscale}
Rbleed_word_n      word_n      vss  {30meg*rscale}

Rbleed_ret_e_up       ret_e_up       vdd  {30meg*rscale}
Rbleed_ret_x_up       ret_x_up       vdd  {30meg*rscale}
Rbleed_e_m3_up        e_m3_up        vdd  {30meg*rscale}
Rbleed_e_s3_up        e_s3_up        vdd  {30meg*rscale}
Rbleed_e_t3_up        e_t3_up        vdd  {30meg*rscale}
Rbleed_o_m3_up        o_m3_up        vdd  {30meg*rscale}
Rbleed_o_s3_up        o_s3_up        vdd  {30meg*rscale}
Rbleed_o_t3_up        o_t3_up        vdd  {30meg*rscale}
Rbleed_x_t3_up        x_t3_up        vdd  {30meg*rscale}
Rbleed_e_s3_m15_up    e_s3_m15_up    vdd  {30meg*rscale}
Rbleed_e_s3_s15_up    e_s3_s15_up    vdd  {30meg*rscale}
Rbleed_e_s3_t15_up    e_s3_t15_up    vdd  {30meg*rscale}
Rbleed_e_t3_m15_up    e_t3_m15_up    vdd  {30meg*rscale}
Rbleed_e_t3_s15_up    e_t3_s15_up    vdd  {30meg*rscale}
Rbleed_e_t3_t15_up    e_t3_t15_up    vdd  {30meg*rscale}
Rbleed_o_s3_m15_up    o_s3_m15_up    vdd  {30meg*rscale}
Rbleed_o_s3_s15_up    o_s3_s15_up    vdd  {30meg*rscale}
Rbleed_o_s3_t15_up    o_s3_t15_up    vdd  {30meg*rscale}
Rbleed_o_t3_m15_up    o_t3_m15_up    vdd  {30meg*rscale}
Rbleed_o_t3_s15_up    o_t3_s15_up    vdd  {30meg*rscale}
Rbleed_o_t3_t15_up    o_t3_t15_up    vdd  {30meg*rscale}
Rbleed_x_t15_up       x_t15_up       vdd  {30meg*rscale}
Rbleed_word_up        word_up        vdd  {30meg*rscale}
Rbleed_ret_e_dn       ret_e_dn       vss  {30meg*rscale}
Rbleed_ret_x_dn       ret_x_dn       vss  {30meg*rscale}
Rbleed_e_m3_dn        e_m3_dn        vss  {30meg*rscale}
Rbleed_e_s3_dn        e_s3_dn        vss  {30meg*rscale}
Rbleed_e_t3_dn        e_t3_dn        vss  {30meg*rscale}
Rbleed_o_m3_dn        o_m3_dn        vss  {30meg*rscale}
Rbleed_o_s3_dn        o_s3_dn        vss  {30meg*rscale}
Rbleed_o_t3_dn        o_t3_dn        vss  {30meg*rscale}
Rbleed_x_t3_dn        x_t3_dn        vss  {30meg*rscale}
Rbleed_e_s3_m15_dn    e_s3_m15_dn    vss  {30meg*rscale}
Rbleed_e_s3_s15_dn    e_s3_s15_dn    vss  {30meg*rscale}
Rbleed_e_s3_t15_dn    e_s3_t15_dn    vss  {30meg*rscale}
Rbleed_e_t3_m15_dn    e_t3_m15_dn    vss  {30meg*rscale}
Rbleed_e_t3_s15_dn    e_t3_s15_dn    vss  {30meg*rscale}
Rbleed_e_t3_t15_dn    e_t3_t15_dn    vss  {30meg*rscale}
Rbleed_o_s3_m15_dn    o_s3_m15_dn    vss  {30meg*rscale}
Rbleed_o_s3_s15_dn    o_s3_s15_dn    vss  {30meg*rscale}
Rbleed_o_s3_t15_dn    o_s3_t15_dn    vss  {30meg*rscale}
Rbleed_o_t3_m15_dn    o_t3_m15_dn    vss  {30meg*rscale}
Rbleed_o_t3_s15_dn    o_t3_s15_dn    vss  {30meg*rscale}
Rbleed_o_t3_t15_dn    o_t3_t15_dn    vss  {30meg*rscale}
Rbleed_x_t15_dn       x_t15_dn       vss  {30meg*rscale}
Rbleed_word_dn        word_dn        vss  {30meg*rscale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_clk_3g_b      clk_3g_b    vss  {cwire}
Cw_clk_1g5_b     clk_1g5_b   vss  {cwire}
Cw_ret_e_up      ret_e_up    vss  {cwire}
Cw_ret_e_dn      ret_e_dn    vss  {cwire}
Cw_ret_e         ret_e       vss  {cwire}
Cw_ret_x_up      ret_x_up    vss  {cwire}
Cw_ret_x_dn      ret_x_dn    vss  {cwire}
Cw_ret_x         ret_x       vss  {cwire}
Cw_e_m3_up       e_m3_up     vss  {cwire}
Cw_e_m3_dn       e_m3_dn     vss  {cwire}
Cw_e_m3          e_m3        vss  {cwire}
Cw_e_s3_up       e_s3_up     vss  {cwire}
Cw_e_s3_dn       e_s3_dn     vss  {cwire}
Cw_e_s3          e_s3        vss  {cwire}
Cw_e_t3_up       e_t3_up     vss  {cwire}
Cw_e_t3_dn       e_t3_dn     vss  {cwire}
Cw_e_t3          e_t3        vss  {cwire}
Cw_o_m3_up       o_m3_up     vss  {cwire}
Cw_o_m3_dn       o_m3_dn     vss  {cwire}
Cw_o_m3          o_m3        vss  {cwire}
Cw_o_s3_up       o_s3_up     vss  {cwire}
Cw_o_s3_dn       o_s3_dn     vss  {cwire}
Cw_o_s3          o_s3        vss  {cwire}
Cw_o_t3_up       o_t3_up     vss  {cwire}
Cw_o_t3_dn       o_t3_dn     vss  {cwire}
Cw_o_t3          o_t3        vss  {cwire}
Cw_x_t3_up       x_t3_up     vss  {cwire}
Cw_x_t3_dn       x_t3_dn     vss  {cwire}
Cw_x_t3          x_t3        vss  {cwire}
Cw_e_s3_m15_up   e_s3_m15_up vss  {cwire}
Cw_e_s3_m15_dn   e_s3_m15_dn vss  {cwire}
Cw_e_s3_m15      e_s3_m15    vss  {cwire}
Cw_e_s3_s15_up   e_s3_s15_up vss  {cwire}
Cw_e_s3_s15_dn   e_s3_s15_dn vss  {cwire}
Cw_e_s3_s15      e_s3_s15    vss  {cwire}
Cw_e_s3_t15_up   e_s3_t15_up vss  {cwire}
Cw_e_s3_t15_dn   e_s3_t15_dn vss  {cwire}
Cw_q4            q4          vss  {cwire}
Cw_e_t3_m15_up   e_t3_m15_up vss  {cwire}
Cw_e_t3_m15_dn   e_t3_m15_dn vss  {cwire}
Cw_e_t3_m15      e_t3_m15    vss  {cwire}
Cw_e_t3_s15_up   e_t3_s15_up vss  {cwire}
Cw_e_t3_s15_dn   e_t3_s15_dn vss  {cwire}
Cw_q2            q2          vss  {cwire}
Cw_e_t3_t15_up   e_t3_t15_up vss  {cwire}
Cw_e_t3_t15_dn   e_t3_t15_dn vss  {cwire}
Cw_e_t3_t15      e_t3_t15    vss  {cwire}
Cw_o_s3_m15_up   o_s3_m15_up vss  {cwire}
Cw_o_s3_m15_dn   o_s3_m15_dn vss  {cwire}
Cw_o_s3_m15      o_s3_m15    vss  {cwire}
Cw_o_s3_s15_up   o_s3_s15_up vss  {cwire}
Cw_o_s3_s15_dn   o_s3_s15_dn vss  {cwire}
Cw_q1            q1          vss  {cwire}
Cw_o_s3_t15_up   o_s3_t15_up vss  {cwire}
Cw_o_s3_t15_dn   o_s3_t15_dn vss  {cwire}
Cw_o_s3_t15      o_s3_t15    vss  {cwire}
Cw_o_t3_m15_up   o_t3_m15_up vss  {cwire}
Cw_o_t3_m15_dn   o_t3_m15_dn vss  {cwire}
Cw_o_t3_m15      o_t3_m15    vss  {cwire}
Cw_o_t3_s15_up   o_t3_s15_up vss  {cwire}
Cw_o_t3_s15_dn   o_t3_s15_dn vss  {cwire}
Cw_o_t3_s15      o_t3_s15    vss  {cwire}
Cw_o_t3_t15_up   o_t3_t15_up vss  {cwire}
Cw_o_t3_t15_dn   o_t3_t15_dn vss  {cwire}
Cw_q7            q7          vss  {cwire}
Cw_x_t15_up      x_t15_up    vss  {cwire}
Cw_x_t15_dn      x_t15_dn    vss  {cwire}
Cw_x_t15         x_t15       vss  {cwire}
Cw_dout0         dout0       vss  {cwire}
Cw_dout3         dout3       vss  {cwire}
Cw_dout5         dout5       vss  {cwire}
Cw_dout6         dout6       vss  {cwire}
Cw_eout          eout        vss  {cwire}
Cw_qb1           qb1         vss  {cwire}
Cw_dout1         dout1       vss  {cwire}
Cw_qb2           qb2         vss  {cwire}
Cw_dout2         dout2       vss  {cwire}
Cw_qb4           qb4         vss  {cwire}
Cw_dout4         dout4       vss  {cwire}
Cw_qb7           qb7         vss  {cwire}
Cw_dout7         dout7       vss  {cwire}
Cw_word_up       word_up     vss  {cwire}
Cw_word_dn       word_dn     vss  {cwire}
Cw_word_n        word_n      vss  {cwire}
Cw_clk_word      clk_word    vss  {cwire}

.ends deserialiser
