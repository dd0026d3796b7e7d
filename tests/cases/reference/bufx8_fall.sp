* BUFx8_ASAP7_75t_R, A falling, 40 ps slew (10/90), 46.08 fF, tt_0p70v_25c
* ------------------------------------------------------------------------------
* bufx8_fall.sp  standalone reference deck, DC operating point start
* ------------------------------------------------------------------------------
.options rshunt=1e10
.include "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"
.include "build/netlist/R.sp"
.temp 25

vdd VDD 0 0.7
vss VSS 0 0
* 40 ps between 10 % and 90 % is 50 ps rail to rail
va A 0 pwl(0 0.7 100p 0.7 150p 0)
xbuf VSS VDD A Y BUFx8_ASAP7_75t_R
cload Y 0 46.08f

.tran 0.5p 700p 0 1p
.meas tran delay_ps trig v(A) val=0.35 fall=1 targ v(Y) val=0.35 fall=1
.meas tran slew_ps trig v(Y) val=0.63 fall=1 targ v(Y) val=0.07 fall=1

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
run
.endc
.end
