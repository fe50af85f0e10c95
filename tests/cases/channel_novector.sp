* ==============================================================================
* channel_novector.sp -- runs, then asks for a vector that does not exist
* ==============================================================================

Vsource  source  0    dc 0 ac 1
Rsource  source  in   50
Rload    in      0    50
.ac lin 11 0 10g
.control
set wr_vecnames
run
wrdata ac.txt v(out)
.endc
.end
