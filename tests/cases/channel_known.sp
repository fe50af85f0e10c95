* ==============================================================================
* channel_known.sp -- 6 dB pi pad and an RC low-pass
* ==============================================================================

* pad between 50 ohm ports
Vpad     pad_source  0         dc 0 ac 1
Rsource  pad_source  pad_in    50
Rshunt1  pad_in      0         150.48
Rseries  pad_in      pad_out   37.35
Rshunt2  pad_out     0         150.48
Rload    pad_out     0         50

* low-pass with its corner at 1 GHz
Vrc      rc_source   0         dc 0 ac 1
Rrc      rc_source   rc_out    100
Crc      rc_out      0         1.591549431p

.ac lin 11 0 10g
.control
set wr_vecnames
option numdgt=12
run
wrdata ac.txt v(pad_out) v(rc_out)
.endc
.end
