* ==============================================================================
* strobe_rx.sp -- behavioural view of the strobe receiver, not signed off
* ==============================================================================

.subckt strobe_rx wckp wckn clk_out vddterm nbias vdd vss
Rtp  vddterm wckp {50*rscale}
Rtn  vddterm wckn {50*rscale}
Bc   c vss V = {vdd/2}*(1 + tanh(30*(v(wckp)-v(wckn))))
Rc   c clk_out 1k
Cc   clk_out vss 3f
.ends strobe_rx
