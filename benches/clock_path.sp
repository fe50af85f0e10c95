Havrix clock path: strobe pads to deserialiser
* ==============================================================================
* clock_path.sp -- strobe pads to deserialiser, design deck
* ==============================================================================
* Run with ngspice -b, with the ASAP7 OSDI model loaded by the start-up file.
* The cells are included relative to this file. The corner block holds tt.
* For the other corners change the model file, temperature and parameters:
*   ss_hot   7nm_SS.pm  105 C  vdd 0.665  rscale 1.15  cscale 1.15
*   ss_cold  7nm_SS.pm    0 C  vdd 0.665  rscale 0.85  cscale 1.15
*   ff       7nm_FF.pm    0 C  vdd 0.735  rscale 0.85  cscale 0.85

* ------------------------------------------------------------------------------
* Corner
* ------------------------------------------------------------------------------

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f wirefactor=1

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------

.include ../cells/bias.sp
.include ../cells/strobe_rx.sp
.include ../cells/delay_line.sp
.include ../cells/divider.sp
.include ../cells/deserialiser.sp

* ------------------------------------------------------------------------------
* Bench models
* ------------------------------------------------------------------------------

* Lossy strip for the strobe, 50 ohm and 50 ps, with a series loss that rises
* with frequency (R parallel L in every section) so that the DC levels are
* exact. About 10 dB at 6 GHz, so each pad swings about 0.13 V at tt.
.subckt strobe_channel near far vss
Ls1  near  m1   0.25n
Rs1  m1    k1   25
Lk1  m1    k1   1n
Cs1  k1    vss  0.1p
Ls2  k1    m2   0.25n
Rs2  m2    k2   25
Lk2  m2    k2   1n
Cs2  k2    vss  0.1p
Ls3  k2    m3   0.25n
Rs3  m3    k3   25
Lk3  m3    k3   1n
Cs3  k3    vss  0.1p
Ls4  k3    m4   0.25n
Rs4  m4    k4   25
Lk4  m4    k4   1n
Cs4  k4    vss  0.1p
Ls5  k4    m5   0.25n
Rs5  m5    k5   25
Lk5  m5    k5   1n
Cs5  k5    vss  0.1p
Ls6  k5    m6   0.25n
Rs6  m6    k6   25
Lk6  m6    k6   1n
Cs6  k6    vss  0.1p
Ls7  k6    m7   0.25n
Rs7  m7    k7   25
Lk7  m7    k7   1n
Cs7  k7    vss  0.1p
Ls8  k7    m8   0.25n
Rs8  m8    k8   25
Lk8  m8    k8   1n
Cs8  k8    vss  0.1p
Ls9  k8    m9   0.25n
Rs9  m9    k9   25
Lk9  m9    k9   1n
Cs9  k9    vss  0.1p
Ls10 k9    m10  0.25n
Rs10 m10   far  25
Lk10 m10   far  1n
Cs10 far   vss  0.1p
.ends strobe_channel

* Stand-in for a slicer's SR latch output: a TSPC flip-flop on the slicer's
* clock and four inverters, so that the data changes about 40 ps (tt) to
* 57 ps (ss_hot) after the edge, 32 ps at ff.
.subckt data_launch pattern clk out vdd vss
Nin_p    d      pattern  vdd   vdd  pmos_lvt   l=20n nfin=2
Nin_n    d      pattern  vss   vss  nmos_lvt   l=20n nfin=2
N1_p     a      d        vdd   vdd  pmos_slvt  l=20n nfin=2
N2_p     x      clk      a     vdd  pmos_slvt  l=20n nfin=2
N3_n     x      d        vss   vss  nmos_slvt  l=20n nfin=1
N4_p     y      clk      vdd   vdd  pmos_slvt  l=20n nfin=2
N5_n     y      x        b     vss  nmos_slvt  l=20n nfin=2
N6_n     b      clk      vss   vss  nmos_slvt  l=20n nfin=2
N7_p     q      y        vdd   vdd  pmos_slvt  l=20n nfin=2
N8_n     q      clk      c     vss  nmos_slvt  l=20n nfin=2
N9_n     c      y        vss   vss  nmos_slvt  l=20n nfin=2
Nb1_p    qb1    q        vdd   vdd  pmos_lvt   l=20n nfin=1
Nb1_n    qb1    q        vss   vss  nmos_lvt   l=20n nfin=1
Nb2_p    qb2    qb1      vdd   vdd  pmos_lvt   l=20n nfin=1
Nb2_n    qb2    qb1      vss   vss  nmos_lvt   l=20n nfin=1
Nb3_p    qb3    qb2      vdd   vdd  pmos_lvt   l=20n nfin=1
Nb3_n    qb3    qb2      vss   vss  nmos_lvt   l=20n nfin=1
Nb4_p    out    qb3      vdd   vdd  pmos_lvt   l=20n nfin=2
Nb4_n    out    qb3      vss   vss  nmos_lvt   l=20n nfin=2
Cw_d     d      vss  {cwire}
Cw_a     a      vss  {cwire}
Cw_x     x      vss  {cwire}
Cw_y     y      vss  {cwire}
Cw_b     b      vss  {cwire}
Cw_q     q      vss  {cwire}
Cw_c     c      vss  {cwire}
Cw_qb1   qb1    vss  {cwire}
Cslow1   qb1    vss  0.3f
Cslow2   qb2    vss  0.3f
Cw_qb2   qb2    vss  {cwire}
Cw_qb3   qb3    vss  {cwire}
Rbleed   q      vss  100meg
.ends data_launch

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* one source for each block, for the power figures
Vsrx     vdd_srx   0  {vdd}
Vdly     vdd_dly   0  {vdd}
Vdiv     vdd_div   0  {vdd}
Vdes     vdd_des   0  {vdd}
Vbias    vdd_bias  0  {vdd}
Vterm    vddterm   0  {vdd}
Vbench   vdd_tb    0  {vdd}
Vwck_en  wck_en    0  {vdd}

* delay code, static register levels
Vdly5    dly5  0  0
Vdly4    dly4  0  0
Vdly3    dly3  0  0
Vdly2    dly2  0  0
Vdly1    dly1  0  0
Vdly0    dly0  0  0

* ------------------------------------------------------------------------------
* Strobe: two 40 ohm pseudo-open-drain drivers and the channel
* ------------------------------------------------------------------------------

* 6 GHz, 20 ps 20-80 % edges. The strobe stops at 7 ns, and the last edge
* gives the true delay even where it is longer than one period.
Vwck_p   src_p  0  pwl(
+ 0.0p 0  100.0p 0  133.3p {vdd}  183.3p {vdd}  216.6p 0  266.7p 0
+ 300.0p {vdd}  350.0p {vdd}  383.3p 0  433.3p 0  466.6p {vdd}  516.7p {vdd}
+ 550.0p 0  600.0p 0  633.3p {vdd}  683.3p {vdd}  716.6p 0  766.7p 0
+ 800.0p {vdd}  850.0p {vdd}  883.3p 0  933.3p 0  966.6p {vdd}  1016.7p {vdd}
+ 1050.0p 0  1100.0p 0  1133.3p {vdd}  1183.3p {vdd}  1216.6p 0  1266.7p 0
+ 1300.0p {vdd}  1350.0p {vdd}  1383.3p 0  1433.3p 0  1466.6p {vdd}  1516.7p {vdd}
+ 1550.0p 0  1600.0p 0  1633.3p {vdd}  1683.3p {vdd}  1716.6p 0  1766.7p 0
+ 1800.0p {vdd}  1850.0p {vdd}  1883.3p 0  1933.3p 0  1966.6p {vdd}  2016.7p {vdd}
+ 2050.0p 0  2100.0p 0  2133.3p {vdd}  2183.3p {vdd}  2216.6p 0  2266.7p 0
+ 2300.0p {vdd}  2350.0p {vdd}  2383.3p 0  2433.3p 0  2466.6p {vdd}  2516.7p {vdd}
+ 2550.0p 0  2600.0p 0  2633.3p {vdd}  2683.3p {vdd}  2716.6p 0  2766.7p 0
+ 2800.0p {vdd}  2850.0p {vdd}  2883.3p 0  2933.3p 0  2966.6p {vdd}  3016.7p {vdd}
+ 3050.0p 0  3100.0p 0  3133.3p {vdd}  3183.3p {vdd}  3216.6p 0  3266.7p 0
+ 3300.0p {vdd}  3350.0p {vdd}  3383.3p 0  3433.3p 0  3466.6p {vdd}  3516.7p {vdd}
+ 3550.0p 0  3600.0p 0  3633.3p {vdd}  3683.3p {vdd}  3716.6p 0  3766.7p 0
+ 3800.0p {vdd}  3850.0p {vdd}  3883.3p 0  3933.3p 0  3966.6p {vdd}  4016.7p {vdd}
+ 4050.0p 0  4100.0p 0  4133.3p {vdd}  4183.3p {vdd}  4216.6p 0  4266.7p 0
+ 4300.0p {vdd}  4350.0p {vdd}  4383.3p 0  4433.3p 0  4466.6p {vdd}  4516.7p {vdd}
+ 4550.0p 0  4600.0p 0  4633.3p {vdd}  4683.3p {vdd}  4716.6p 0  4766.7p 0
+ 4800.0p {vdd}  4850.0p {vdd}  4883.3p 0  4933.3p 0  4966.6p {vdd}  5016.7p {vdd}
+ 5050.0p 0  5100.0p 0  5133.3p {vdd}  5183.3p {vdd}  5216.6p 0  5266.7p 0
+ 5300.0p {vdd}  5350.0p {vdd}  5383.3p 0  5433.3p 0  5466.6p {vdd}  5516.7p {vdd}
+ 5550.0p 0  5600.0p 0  5633.3p {vdd}  5683.3p {vdd}  5716.6p 0  5766.7p 0
+ 5800.0p {vdd}  5850.0p {vdd}  5883.3p 0  5933.3p 0  5966.6p {vdd}  6016.7p {vdd}
+ 6050.0p 0  6100.0p 0  6133.3p {vdd}  6183.3p {vdd}  6216.6p 0  6266.7p 0
+ 6300.0p {vdd}  6350.0p {vdd}  6383.3p 0  6433.3p 0  6466.6p {vdd}  6516.7p {vdd}
+ 6550.0p 0  6600.0p 0  6633.3p {vdd}  6683.3p {vdd}  6716.6p 0  6766.7p 0
+ 6800.0p {vdd}  6850.0p {vdd}  6883.3p 0 )
Vwck_n   src_n  0  pwl(
+ 0.0p {vdd}  100.0p {vdd}  133.3p 0  183.3p 0  216.6p {vdd}  266.7p {vdd}
+ 300.0p 0  350.0p 0  383.3p {vdd}  433.3p {vdd}  466.6p 0  516.7p 0
+ 550.0p {vdd}  600.0p {vdd}  633.3p 0  683.3p 0  716.6p {vdd}  766.7p {vdd}
+ 800.0p 0  850.0p 0  883.3p {vdd}  933.3p {vdd}  966.6p 0  1016.7p 0
+ 1050.0p {vdd}  1100.0p {vdd}  1133.3p 0  1183.3p 0  1216.6p {vdd}  1266.7p {vdd}
+ 1300.0p 0  1350.0p 0  1383.3p {vdd}  1433.3p {vdd}  1466.6p 0  1516.7p 0
+ 1550.0p {vdd}  1600.0p {vdd}  1633.3p 0  1683.3p 0  1716.6p {vdd}  1766.7p {vdd}
+ 1800.0p 0  1850.0p 0  1883.3p {vdd}  1933.3p {vdd}  1966.6p 0  2016.7p 0
+ 2050.0p {vdd}  2100.0p {vdd}  2133.3p 0  2183.3p 0  2216.6p {vdd}  2266.7p {vdd}
+ 2300.0p 0  2350.0p 0  2383.3p {vdd}  2433.3p {vdd}  2466.6p 0  2516.7p 0
+ 2550.0p {vdd}  2600.0p {vdd}  2633.3p 0  2683.3p 0  2716.6p {vdd}  2766.7p {vdd}
+ 2800.0p 0  2850.0p 0  2883.3p {vdd}  2933.3p {vdd}  2966.6p 0  3016.7p 0
+ 3050.0p {vdd}  3100.0p {vdd}  3133.3p 0  3183.3p 0  3216.6p {vdd}  3266.7p {vdd}
+ 3300.0p 0  3350.0p 0  3383.3p {vdd}  3433.3p {vdd}  3466.6p 0  3516.7p 0
+ 3550.0p {vdd}  3600.0p {vdd}  3633.3p 0  3683.3p 0  3716.6p {vdd}  3766.7p {vdd}
+ 3800.0p 0  3850.0p 0  3883.3p {vdd}  3933.3p {vdd}  3966.6p 0  4016.7p 0
+ 4050.0p {vdd}  4100.0p {vdd}  4133.3p 0  4183.3p 0  4216.6p {vdd}  4266.7p {vdd}
+ 4300.0p 0  4350.0p 0  4383.3p {vdd}  4433.3p {vdd}  4466.6p 0  4516.7p 0
+ 4550.0p {vdd}  4600.0p {vdd}  4633.3p 0  4683.3p 0  4716.6p {vdd}  4766.7p {vdd}
+ 4800.0p 0  4850.0p 0  4883.3p {vdd}  4933.3p {vdd}  4966.6p 0  5016.7p 0
+ 5050.0p {vdd}  5100.0p {vdd}  5133.3p 0  5183.3p 0  5216.6p {vdd}  5266.7p {vdd}
+ 5300.0p 0  5350.0p 0  5383.3p {vdd}  5433.3p {vdd}  5466.6p 0  5516.7p 0
+ 5550.0p {vdd}  5600.0p {vdd}  5633.3p 0  5683.3p 0  5716.6p {vdd}  5766.7p {vdd}
+ 5800.0p 0  5850.0p 0  5883.3p {vdd}  5933.3p {vdd}  5966.6p 0  6016.7p 0
+ 6050.0p {vdd}  6100.0p {vdd}  6133.3p 0  6183.3p 0  6216.6p {vdd}  6266.7p {vdd}
+ 6300.0p 0  6350.0p 0  6383.3p {vdd}  6433.3p {vdd}  6466.6p 0  6516.7p 0
+ 6550.0p {vdd}  6600.0p {vdd}  6633.3p 0  6683.3p 0  6716.6p {vdd}  6766.7p {vdd}
+ 6800.0p 0  6850.0p 0  6883.3p {vdd} )
Rdrv_p   src_p   tx_p   40
Rdrv_n   src_n   tx_n   40
Cdram_p  tx_p    0      250f
Cdram_n  tx_n    0      250f
Xch_p    tx_p    wckp   0  strobe_channel
Xch_n    tx_n    wckn   0  strobe_channel
Cpad_p   wckp    0      250f
Cpad_n   wckn    0      250f

* ------------------------------------------------------------------------------
* Clock path under test
* ------------------------------------------------------------------------------

Xbias    vdd_bias 0 nbias  bias
Xwck     wckp wckn wck_en clk_in vddterm nbias vdd_srx 0  strobe_rx
Xdly     clk_in clk0 clk180 dly5 dly4 dly3 dly2 dly1 dly0 vdd_dly 0  delay_line
Xdiv     clk0 wck_en clk_3g clk_1g5 vdd_div 0  divider
Xdes     d_even d_odd e_even clk0 clk180 clk_3g clk_1g5
+        dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout clk_word vdd_des 0  deserialiser

* Slicer clock inputs: 2 fF each, about the gate load of a slicer's clocked
* devices (40 fins), plus the wire. clk0 carries the even data slicer and the
* error slicer, clk180 the odd slicer and the dummy error slicer.
Cslc_e   clk0    0  2f
Cerr     clk0    0  2f
Cslc_o   clk180  0  2f
Cdummy   clk180  0  2f
Cw_slc_e clk0    0  {cwire}
Cw_err   clk0    0  {cwire}
Cw_slc_o clk180  0  {cwire}
Cw_dummy clk180  0  {cwire}

* ------------------------------------------------------------------------------
* Data case
* ------------------------------------------------------------------------------

* Each pattern bit is applied about half a period before the clock edge that
* launches it, at code 0 and every corner. The words are read in the code-0
* run only, because code 63 moves the clocks against these fixed patterns.
* Patterns, oldest bit first:
*   d_even 1110010011000110000000011100110011101101000
*   d_odd  1011000000111100110110100000011001001101100
*   e_even 1100010000110111000000111010100100000110100
* launch phase against the strobe source
.param dphase=100p

Vpat_e   pat_e  0  pwl(
+ 0.0p 0  100.0p 0  115.0p {vdd}  266.7p {vdd}  281.7p {vdd}  433.3p {vdd}
+ 448.3p {vdd}  600.0p {vdd}  615.0p 0  766.7p 0  781.7p 0  933.3p 0
+ 948.3p {vdd}  1100.0p {vdd}  1115.0p 0  1266.7p 0  1281.7p 0  1433.3p 0
+ 1448.3p {vdd}  1600.0p {vdd}  1615.0p {vdd}  1766.7p {vdd}  1781.7p 0  1933.3p 0
+ 1948.3p 0  2100.0p 0  2115.0p 0  2266.7p 0  2281.7p {vdd}  2433.3p {vdd}
+ 2448.3p {vdd}  2600.0p {vdd}  2615.0p 0  2766.7p 0  2781.7p 0  2933.3p 0
+ 2948.3p 0  3100.0p 0  3115.0p 0  3266.7p 0  3281.7p 0  3433.3p 0
+ 3448.3p 0  3600.0p 0  3615.0p 0  3766.7p 0  3781.7p 0  3933.3p 0
+ 3948.3p {vdd}  4100.0p {vdd}  4115.0p {vdd}  4266.7p {vdd}  4281.7p {vdd}  4433.3p {vdd}
+ 4448.3p 0  4600.0p 0  4615.0p 0  4766.7p 0  4781.7p {vdd}  4933.3p {vdd}
+ 4948.3p {vdd}  5100.0p {vdd}  5115.0p 0  5266.7p 0  5281.7p 0  5433.3p 0
+ 5448.3p {vdd}  5600.0p {vdd}  5615.0p {vdd}  5766.7p {vdd}  5781.7p {vdd}  5933.3p {vdd}
+ 5948.3p 0  6100.0p 0  6115.0p {vdd}  6266.7p {vdd}  6281.7p {vdd}  6433.3p {vdd}
+ 6448.3p 0  6600.0p 0  6615.0p {vdd}  6766.7p {vdd}  6781.7p 0  6933.3p 0
+ 6948.3p 0  7100.0p 0  7115.0p 0 ) td={dphase}
Vpat_o   pat_o  0  pwl(
+ 0.0p 0  183.3p 0  198.3p {vdd}  350.0p {vdd}  365.0p 0  516.7p 0
+ 531.7p {vdd}  683.3p {vdd}  698.3p {vdd}  850.0p {vdd}  865.0p 0  1016.7p 0
+ 1031.7p 0  1183.3p 0  1198.3p 0  1350.0p 0  1365.0p 0  1516.7p 0
+ 1531.7p 0  1683.3p 0  1698.3p 0  1850.0p 0  1865.0p {vdd}  2016.7p {vdd}
+ 2031.7p {vdd}  2183.3p {vdd}  2198.3p {vdd}  2350.0p {vdd}  2365.0p {vdd}  2516.7p {vdd}
+ 2531.7p 0  2683.3p 0  2698.3p 0  2850.0p 0  2865.0p {vdd}  3016.7p {vdd}
+ 3031.7p {vdd}  3183.3p {vdd}  3198.3p 0  3350.0p 0  3365.0p {vdd}  3516.7p {vdd}
+ 3531.7p {vdd}  3683.3p {vdd}  3698.3p 0  3850.0p 0  3865.0p {vdd}  4016.7p {vdd}
+ 4031.7p 0  4183.3p 0  4198.3p 0  4350.0p 0  4365.0p 0  4516.7p 0
+ 4531.7p 0  4683.3p 0  4698.3p 0  4850.0p 0  4865.0p 0  5016.7p 0
+ 5031.7p {vdd}  5183.3p {vdd}  5198.3p {vdd}  5350.0p {vdd}  5365.0p 0  5516.7p 0
+ 5531.7p 0  5683.3p 0  5698.3p {vdd}  5850.0p {vdd}  5865.0p 0  6016.7p 0
+ 6031.7p 0  6183.3p 0  6198.3p {vdd}  6350.0p {vdd}  6365.0p {vdd}  6516.7p {vdd}
+ 6531.7p 0  6683.3p 0  6698.3p {vdd}  6850.0p {vdd}  6865.0p {vdd}  7016.7p {vdd}
+ 7031.7p 0  7183.3p 0  7198.3p 0 ) td={dphase}
Vpat_x   pat_x  0  pwl(
+ 0.0p 0  100.0p 0  115.0p {vdd}  266.7p {vdd}  281.7p {vdd}  433.3p {vdd}
+ 448.3p 0  600.0p 0  615.0p 0  766.7p 0  781.7p 0  933.3p 0
+ 948.3p {vdd}  1100.0p {vdd}  1115.0p 0  1266.7p 0  1281.7p 0  1433.3p 0
+ 1448.3p 0  1600.0p 0  1615.0p 0  1766.7p 0  1781.7p {vdd}  1933.3p {vdd}
+ 1948.3p {vdd}  2100.0p {vdd}  2115.0p 0  2266.7p 0  2281.7p {vdd}  2433.3p {vdd}
+ 2448.3p {vdd}  2600.0p {vdd}  2615.0p {vdd}  2766.7p {vdd}  2781.7p 0  2933.3p 0
+ 2948.3p 0  3100.0p 0  3115.0p 0  3266.7p 0  3281.7p 0  3433.3p 0
+ 3448.3p 0  3600.0p 0  3615.0p 0  3766.7p 0  3781.7p {vdd}  3933.3p {vdd}
+ 3948.3p {vdd}  4100.0p {vdd}  4115.0p {vdd}  4266.7p {vdd}  4281.7p 0  4433.3p 0
+ 4448.3p {vdd}  4600.0p {vdd}  4615.0p 0  4766.7p 0  4781.7p {vdd}  4933.3p {vdd}
+ 4948.3p 0  5100.0p 0  5115.0p 0  5266.7p 0  5281.7p {vdd}  5433.3p {vdd}
+ 5448.3p 0  5600.0p 0  5615.0p 0  5766.7p 0  5781.7p 0  5933.3p 0
+ 5948.3p 0  6100.0p 0  6115.0p 0  6266.7p 0  6281.7p {vdd}  6433.3p {vdd}
+ 6448.3p {vdd}  6600.0p {vdd}  6615.0p 0  6766.7p 0  6781.7p {vdd}  6933.3p {vdd}
+ 6948.3p 0  7100.0p 0  7115.0p 0 ) td={dphase}
Xlaunch_e  pat_e  clk0    d_even  vdd_tb 0  data_launch
Xlaunch_o  pat_o  clk180  d_odd   vdd_tb 0  data_launch
Xlaunch_x  pat_x  clk0    e_even  vdd_tb 0  data_launch

* tap pair gates of the summers on the slicer outputs
Ctap_e   d_even  0  1f
Ctap_o   d_odd   0  1f

* logic input pin and wire on each word output
Cin7     dout7     0  10f
Cin6     dout6     0  10f
Cin5     dout5     0  10f
Cin4     dout4     0  10f
Cin3     dout3     0  10f
Cin2     dout2     0  10f
Cin1     dout1     0  10f
Cin0     dout0     0  10f
Cine     eout      0  10f
Cinw     clk_word  0  10f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set noaskquit

* code 0, then code 63
foreach code 0 63
  if $code = 63
    alter Vdly5 dc = $&vddset
    alter Vdly4 dc = $&vddset
    alter Vdly3 dc = $&vddset
    alter Vdly2 dc = $&vddset
    alter Vdly1 dc = $&vddset
    alter Vdly0 dc = $&vddset
  end
  tran 0.5p 7.6n
  let vddset = v(vdd_tb)[0]
  let vh = vddset/2
  echo
  echo ==== code $code ====

  * delay, from the last strobe crossing at the pads to the last clk0 edge
  let t_wck = -1
  let t_clk0 = -1
  meas tran t_wck when v(wckp)=v(wckn) rise=last
  meas tran t_clk0 when v(clk0)=$&vh rise=last
  let delay_ps = (t_clk0 - t_wck)*1e12
  print delay_ps
  set delay_$code = $&delay_ps

  * duty and clk180 spacing on one cycle near 6 ns
  let r1 = -1
  let f1 = -1
  let r2 = -1
  let s1 = -1
  meas tran r1 when v(clk0)=$&vh rise=1 td=6n
  meas tran f1 when v(clk0)=$&vh fall=1 td=$&r1
  meas tran r2 when v(clk0)=$&vh rise=2 td=6n
  meas tran s1 when v(clk180)=$&vh rise=1 td=$&r1
  let period_ps = (r2 - r1)*1e12
  let clk0_high_err_ps = (f1 - r1)*1e12 - period_ps/2
  let clk180_spacing_err_ps = (s1 - r1)*1e12 - period_ps/2
  print period_ps clk0_high_err_ps clk180_spacing_err_ps

  * divider, one period of each output near 6 ns
  let a1 = -1
  let a2 = -1
  let b1 = -1
  let b2 = -1
  meas tran a1 when v(clk_3g)=$&vh rise=1 td=6n
  meas tran a2 when v(clk_3g)=$&vh rise=2 td=6n
  meas tran b1 when v(clk_1g5)=$&vh rise=1 td=5.5n
  meas tran b2 when v(clk_1g5)=$&vh rise=2 td=5.5n
  let clk_3g_period_ps = (a2 - a1)*1e12
  let clk_1g5_period_ps = (b2 - b1)*1e12
  let clk_3g_after_clk0_ps = (a1 - r1)*1e12
  print clk_3g_period_ps clk_1g5_period_ps clk_3g_after_clk0_ps

  * power at this corner, average over 5 to 7 ns
  meas tran i_srx avg i(Vsrx) from=5n to=7n
  meas tran i_dly avg i(Vdly) from=5n to=7n
  meas tran i_div avg i(Vdiv) from=5n to=7n
  meas tran i_des avg i(Vdes) from=5n to=7n
  let p_srx_uw = -i_srx*vddset*1e6
  let p_dly_uw = -i_dly*vddset*1e6
  let p_div_uw = -i_div*vddset*1e6
  let p_des_uw = -i_des*vddset*1e6
  print p_srx_uw p_dly_uw p_div_uw p_des_uw

  * words: each bit sampled 60 ps before, at and 60 ps after the clk_word edge
  if $code = 0
    echo word bits dout0..dout7 eout, oldest bit first
    let k = 1
    while k < 8
      let tw = -1
      meas tran tw when v(clk_word)=$&vh rise=$&k td=2.5n
      if tw > 0
        let line = vector(27)
        let j = 0
        foreach off -60p 0 60p
          let ts = tw + $off
          meas tran b_0 find v(dout0) at=$&ts
          meas tran b_1 find v(dout1) at=$&ts
          meas tran b_2 find v(dout2) at=$&ts
          meas tran b_3 find v(dout3) at=$&ts
          meas tran b_4 find v(dout4) at=$&ts
          meas tran b_5 find v(dout5) at=$&ts
          meas tran b_6 find v(dout6) at=$&ts
          meas tran b_7 find v(dout7) at=$&ts
          meas tran b_e find v(eout) at=$&ts
          let line[j] = b_0 gt vh
          let line[j+1] = b_1 gt vh
          let line[j+2] = b_2 gt vh
          let line[j+3] = b_3 gt vh
          let line[j+4] = b_4 gt vh
          let line[j+5] = b_5 gt vh
          let line[j+6] = b_6 gt vh
          let line[j+7] = b_7 gt vh
          let line[j+8] = b_e gt vh
          let j = j + 9
        end
        let tw_ns = tw*1e9
        echo word $&tw_ns $&line
      end
      let k = k + 1
    end
  end
end

echo
echo ==== delay line ====
let range_ps = $delay_63 - $delay_0
let mean_step_ps = range_ps/63
print range_ps mean_step_ps
.endc

.end
