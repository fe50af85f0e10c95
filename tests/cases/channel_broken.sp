* ==============================================================================
* channel_broken.sp -- a channel subcircuit that was never defined
* ==============================================================================

Vsource  source  0    dc 0 ac 1
Rsource  source  in   50
Xchannel in      out  channel_missing
Rload    out     0    50
.ac lin 11 0 10g
.control
set wr_vecnames
run
wrdata ac.txt v(out)
.endc
.end
