* ==============================================================================
* drivers.sp -- DRAM driver and clock drivers of the benches
* ==============================================================================

* ------------------------------------------------------------------------------
* DRAM pseudo-open-drain driver
* ------------------------------------------------------------------------------
* 40 ohm source behind the PWL level (VDD for a one, 0 for a zero), with the
* DRAM's own pad and ESD load. The PWL carries the 20 ps (20-80 %) edges.

.subckt dram_driver level line vss
Rdrv   level line 40
Cpad   line  vss  250f
.ends dram_driver

* ------------------------------------------------------------------------------
* Bench clock buffer
* ------------------------------------------------------------------------------
* Two CMOS stages between a PWL clock and the clock pins of the blocks under
* test, so that the blocks see a real edge and a real source impedance.

.subckt clock_driver in out vdd vss
Nn1    mid in  vss vss nmos_lvt l=20n nfin=4
Np1    mid in  vdd vdd pmos_lvt l=20n nfin=4
Nn2    out mid vss vss nmos_lvt l=20n nfin=8
Np2    out mid vdd vdd pmos_lvt l=20n nfin=8
Cw1    mid vss {cwire}
Cw2    out vss {cwire}
.ends clock_driver
