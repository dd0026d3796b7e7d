* INVx1_ASAP7_75t_R pin A charge through 30 kOhm, Y at 5.76 fF, tt_0p70v_25c
* ------------------------------------------------------------------------------
* invx1_pincap.sp  second simulation of pin capacitance, RC step drive
* ------------------------------------------------------------------------------
.options rshunt=1e10
.include "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"
.include "build/netlist/R.sp"
.temp 25

vdd VDD 0 0.7
vss VSS 0 0
* a step through a resistor, so the edge differs from the characteriser's ramp
vstep S 0 pwl(0 0 100p 0 100.1p 0.7 1000p 0.7 1000.1p 0)
rs S A 30k
xinv VSS VDD A Y INVx1_ASAP7_75t_R
cload Y 0 5.76f

.tran 0.1p 2000p 0 0.5p
.meas tran qrise integ i(vstep) from=100p to=1000p
.meas tran qfall integ i(vstep) from=1000p to=2000p

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
run
.endc
.end
