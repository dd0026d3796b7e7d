* wiretrip arc deck: ${cell} at ${corner}
* ------------------------------------------------------------------------------
* arc.sp  one cell, one edge, power-up start from zero
* ------------------------------------------------------------------------------
${options}
${models}
.include "${netlist}"
.temp ${temp}

* point parameters, set per run with alterparam
.param vdd=${vdd}
.param tramp=50p
.param tsettle=300p
.param tfull=50p
${load_params}
${level_params}

* supplies
vdd ${power} 0 pwl(0 0 {tramp} {vdd})
vss ${ground} 0 0

* inputs: s is the level held before the edge, d marks the driven pin
${input_sources}

xcell ${nodes} ${cell}

* every output carries the table's load unless a run gives it another
${load_caps}

.save ${saves}
.end
