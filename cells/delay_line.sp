* ==============================================================================
* delay_line.sp -- switched-load strobe delay line, clk0 and clk180
* ==============================================================================

.subckt delay_line clk_in clk0 clk180 dly5 dly4 dly3 dly2 dly1 dly0 vdd vss

* Fourteen loaded inverter stages. Each code bit grounds the bottom plates of
* its capacitors. Every bit but dly1 and dly0 loads an even number of stages of
* both polarities, so the extra delay is the same for both clock edges and the
* duty cycle does not move with the code.

* Every device and capacitor of the chain is four times, and every plate
* resistor a quarter of, the size that first set the delays. The delays stay,
* and a threshold draw in the chain moves the duty cycle, which is the clk0 to
* clk180 spacing, half as far. The splitter keeps its size, because its
* drivers set the clock edge that the slicers' kickback was tuned on.

* The stage count is set by the slow corners, not by the range. A stage much
* slower than 18 ps at ss_hot no longer finishes its swing in the 83 ps half
* period, and the duty cycle then drifts with the code, so no stage carries
* much more than 6 units.

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------

N1_p      s1     clk_in  vdd  vdd  pmos_slvt  l=20n nfin=36   $ 9:7 balances the swing of a loaded stage at both slow corners
N1_n      s1     clk_in  vss  vss  nmos_slvt  l=20n nfin=28   $ see N1_p
N2_p      s2     s1      vdd  vdd  pmos_slvt  l=20n nfin=36   $ as N1_p
N2_n      s2     s1      vss  vss  nmos_slvt  l=20n nfin=28   $ as N1_n
N3_p      s3     s2      vdd  vdd  pmos_slvt  l=20n nfin=36   $ as N1_p
N3_n      s3     s2      vss  vss  nmos_slvt  l=20n nfin=28   $ as N1_n
N4_p      s4     s3      vdd  vdd  pmos_slvt  l=20n nfin=36   $ as N1_p
N4_n      s4     s3      vss  vss  nmos_slvt  l=20n nfin=28   $ as N1_n
N5_p      s5     s4      vdd  vdd  pmos_slvt  l=20n nfin=36   $ as N1_p
N5_n      s5     s4      vss  vss  nmos_slvt  l=20n nfin=28   $ as N1_n
N6_p      s6     s5      vdd  vdd  pmos_slvt  l=20n nfin=36   $ as N1_p
N6_n      s6     s5      vss  vss  nmos_slvt  l=20n nfin=28   $ as N1_n
N7_p      s7     s6      vdd  vdd  pmos_slvt  l=20n nfin=36   $ as N1_p
N7_n      s7     s6      vss  vss  nmos_slvt  l=20n nfin=28   $ as N1_n
N8_p      s8     s7      vdd  vdd  pmos_slvt  l=20n nfin=36   $ as N1_p
N8_n      s8     s7      vss  vss  nmos_slvt  l=20n nfin=28   $ as N1_n
N9_p      s9     s8      vdd  vdd  pmos_slvt  l=20n nfin=36   $ as N1_p
N9_n      s9     s8      vss  vss  nmos_slvt  l=20n nfin=28   $ as N1_n
N10_p     s10    s9      vdd  vdd  pmos_slvt  l=20n nfin=36   $ as N1_p
N10_n     s10    s9      vss  vss  nmos_slvt  l=20n nfin=28   $ as N1_n
N11_p     s11    s10     vdd  vdd  pmos_slvt  l=20n nfin=36   $ as N1_p
N11_n     s11    s10     vss  vss  nmos_slvt  l=20n nfin=28   $ as N1_n
N12_p     s12    s11     vdd  vdd  pmos_slvt  l=20n nfin=36   $ as N1_p
N12_n     s12    s11     vss  vss  nmos_slvt  l=20n nfin=28   $ as N1_n
N13_p     s13    s12     vdd  vdd  pmos_slvt  l=20n nfin=36   $ as N1_p
N13_n     s13    s12     vss  vss  nmos_slvt  l=20n nfin=28   $ as N1_n
N14_p     s14    s13     vdd  vdd  pmos_slvt  l=20n nfin=36   $ as N1_p
N14_n     s14    s13     vss  vss  nmos_slvt  l=20n nfin=28   $ as N1_n
N15_p     s15    s14     vdd  vdd  pmos_slvt  l=20n nfin=36   $ unloaded, the splitter input
N15_n     s15    s14     vss  vss  nmos_slvt  l=20n nfin=28   $ unloaded, the splitter input

* ------------------------------------------------------------------------------
* Switched loads
* ------------------------------------------------------------------------------

* One unit (u) is 6.64 fF. The weights are binary with small trims (dly5
* +2.5 %, dly4 +3 %, dly3 +10 %, dly2 +8 %, dly1 +10 %, dly0 +20 %), fitted at
* tt and ff, because a load has less effect behind a small switch and on
* a stage that shares its node with other loads. Without them the code is
* not monotonic at the dly4 and dly5 carries.
* Each switch has about 6 fins per 1.66 fF, so it holds its plate near ground
* against the stage driver. An open plate floats, held at mid-supply through
* a resistor with a time constant of several nanoseconds.

Cload1_5   s1         plate1_5   {27.16f*cscale}
Nsw1_5     plate1_5   dly5    vss  vss  nmos_slvt  l=20n nfin=100  $ dly5 share, 4.1 u
Rplate1_5  plate1_5   mid        {1.225meg*rscale}

Cload1_2   s1         plate1_2   {14.32f*cscale}
Nsw1_2     plate1_2   dly2    vss  vss  nmos_slvt  l=20n nfin=52  $ dly2 share, 2.16 u
Rplate1_2  plate1_2   mid        {2.325meg*rscale}

Cload2_5   s2         plate2_5   {27.16f*cscale}
Nsw2_5     plate2_5   dly5    vss  vss  nmos_slvt  l=20n nfin=100  $ dly5 share, 4.1 u
Rplate2_5  plate2_5   mid        {1.225meg*rscale}

Cload2_2   s2         plate2_2   {14.32f*cscale}
Nsw2_2     plate2_2   dly2    vss  vss  nmos_slvt  l=20n nfin=52  $ dly2 share, 2.16 u
Rplate2_2  plate2_2   mid        {2.325meg*rscale}

Cload3_5   s3         plate3_5   {27.16f*cscale}
Nsw3_5     plate3_5   dly5    vss  vss  nmos_slvt  l=20n nfin=100  $ dly5 share, 4.1 u
Rplate3_5  plate3_5   mid        {1.225meg*rscale}

Cload3_1   s3         plate3_1   {14.56f*cscale}
Nsw3_1     plate3_1   dly1    vss  vss  nmos_slvt  l=20n nfin=52  $ dly1, 2.2 u on one stage
Rplate3_1  plate3_1   mid        {2.275meg*rscale}

Cload4_5   s4         plate4_5   {27.16f*cscale}
Nsw4_5     plate4_5   dly5    vss  vss  nmos_slvt  l=20n nfin=100  $ dly5 share, 4.1 u
Rplate4_5  plate4_5   mid        {1.225meg*rscale}

Cload4_0   s4         plate4_0   {7.96f*cscale}
Nsw4_0     plate4_0   dly0    vss  vss  nmos_slvt  l=20n nfin=28   $ dly0, 1.2 u on one stage
Rplate4_0  plate4_0   mid        {4.25meg*rscale}

Cload5_5   s5         plate5_5   {27.16f*cscale}
Nsw5_5     plate5_5   dly5    vss  vss  nmos_slvt  l=20n nfin=100  $ dly5 share, 4.1 u
Rplate5_5  plate5_5   mid        {1.225meg*rscale}

Cload6_5   s6         plate6_5   {27.16f*cscale}
Nsw6_5     plate6_5   dly5    vss  vss  nmos_slvt  l=20n nfin=100  $ dly5 share, 4.1 u
Rplate6_5  plate6_5   mid        {1.225meg*rscale}

Cload7_5   s7         plate7_5   {27.16f*cscale}
Nsw7_5     plate7_5   dly5    vss  vss  nmos_slvt  l=20n nfin=100  $ dly5 share, 4.1 u
Rplate7_5  plate7_5   mid        {1.225meg*rscale}

Cload8_5   s8         plate8_5   {27.16f*cscale}
Nsw8_5     plate8_5   dly5    vss  vss  nmos_slvt  l=20n nfin=100  $ dly5 share, 4.1 u
Rplate8_5  plate8_5   mid        {1.225meg*rscale}

Cload9_4   s9         plate9_4   {27.28f*cscale}
Nsw9_4     plate9_4   dly4    vss  vss  nmos_slvt  l=20n nfin=100  $ dly4 share, 4.12 u
Rplate9_4  plate9_4   mid        {1.225meg*rscale}

Cload10_4  s10        plate10_4  {27.28f*cscale}
Nsw10_4    plate10_4  dly4    vss  vss  nmos_slvt  l=20n nfin=100  $ dly4 share, 4.12 u
Rplate10_4 plate10_4  mid        {1.225meg*rscale}

Cload11_4  s11        plate11_4  {27.28f*cscale}
Nsw11_4    plate11_4  dly4    vss  vss  nmos_slvt  l=20n nfin=100  $ dly4 share, 4.12 u
Rplate11_4 plate11_4  mid        {1.225meg*rscale}

Cload12_4  s12        plate12_4  {27.28f*cscale}
Nsw12_4    plate12_4  dly4    vss  vss  nmos_slvt  l=20n nfin=100  $ dly4 share, 4.12 u
Rplate12_4 plate12_4  mid        {1.225meg*rscale}

Cload13_3  s13        plate13_3  {29.16f*cscale}
Nsw13_3    plate13_3  dly3    vss  vss  nmos_slvt  l=20n nfin=104  $ dly3 share, 4.4 u
Rplate13_3 plate13_3  mid        {1.125meg*rscale}

Cload14_3  s14        plate14_3  {29.16f*cscale}
Nsw14_3    plate14_3  dly3    vss  vss  nmos_slvt  l=20n nfin=104  $ dly3 share, 4.4 u
Rplate14_3 plate14_3  mid        {1.125meg*rscale}

* plate bias at mid-supply
Rmid_up    vdd   mid   {100k*rscale}
Rmid_dn    mid   vss   {100k*rscale}
Cmid       mid   vss   {80f*cscale}

* ------------------------------------------------------------------------------
* Phase splitter
* ------------------------------------------------------------------------------

* clk0 takes one inversion from s15 and clk180 two (N16 and the driver). The
* resistor in front of the clk0 driver delays it by about the N16 stage delay,
* so the two rising edges are half a period apart.
N16_p     s16    s15     vdd  vdd  pmos_slvt  l=20n nfin=5   $ light stage, its delay is matched by Rmatch
N16_n     s16    s15     vss  vss  nmos_slvt  l=20n nfin=5   $ see N16_p
Rmatch    s15   s15_d  {2k*rscale}
Nclk0_p    clk0       s15_d   vdd  vdd  pmos_slvt  l=20n nfin=16  $ a data slicer, an error slicer, the divider and the deserialiser; 10 fins lost the word clock at ss_hot
Nclk0_n    clk0       s15_d   vss  vss  nmos_slvt  l=20n nfin=13  $ equal rise and fall into that load
Nclk180_p  clk180     s16     vdd  vdd  pmos_slvt  l=20n nfin=16  $ matched to Nclk0_p
Nclk180_n  clk180     s16     vss  vss  nmos_slvt  l=20n nfin=13  $ matched to Nclk0_n

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_s1         s1         vss  {cwire}
Cw_s2         s2         vss  {cwire}
Cw_s3         s3         vss  {cwire}
Cw_s4         s4         vss  {cwire}
Cw_s5         s5         vss  {cwire}
Cw_s6         s6         vss  {cwire}
Cw_s7         s7         vss  {cwire}
Cw_s8         s8         vss  {cwire}
Cw_s9         s9         vss  {cwire}
Cw_s10        s10        vss  {cwire}
Cw_s11        s11        vss  {cwire}
Cw_s12        s12        vss  {cwire}
Cw_s13        s13        vss  {cwire}
Cw_s14        s14        vss  {cwire}
Cw_s15        s15        vss  {cwire}
Cw_s16        s16        vss  {cwire}
Cw_s15_d      s15_d      vss  {cwire}
Cw_mid        mid        vss  {cwire}
Cw_clk0       clk0       vss  {cwire}
Cw_clk180     clk180     vss  {cwire}
Cw_plate1_5   plate1_5   vss  {cwire}
Cw_plate1_2   plate1_2   vss  {cwire}
Cw_plate2_5   plate2_5   vss  {cwire}
Cw_plate2_2   plate2_2   vss  {cwire}
Cw_plate3_5   plate3_5   vss  {cwire}
Cw_plate3_1   plate3_1   vss  {cwire}
Cw_plate4_5   plate4_5   vss  {cwire}
Cw_plate4_0   plate4_0   vss  {cwire}
Cw_plate5_5   plate5_5   vss  {cwire}
Cw_plate6_5   plate6_5   vss  {cwire}
Cw_plate7_5   plate7_5   vss  {cwire}
Cw_plate8_5   plate8_5   vss  {cwire}
Cw_plate9_4   plate9_4   vss  {cwire}
Cw_plate10_4  plate10_4  vss  {cwire}
Cw_plate11_4  plate11_4  vss  {cwire}
Cw_plate12_4  plate12_4  vss  {cwire}
Cw_plate13_3  plate13_3  vss  {cwire}
Cw_plate14_3  plate14_3  vss  {cwire}

.ends delay_line
