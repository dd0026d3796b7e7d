* wiretrip arc deck: ${cell} at ${corner}
* ------------------------------------------------------------------------------
* arc.sp  one cell, one edge, from the DC operating point of its input vector
* ------------------------------------------------------------------------------
${options}
${models}
.include "${netlist}"
.temp ${temp}

* point parameters, set per run with alterparam
.param vdd=${vdd}
.param tlead=${lead}
.param tfull=50p
${load_params}
${level_params}

* supplies, DC: the transient starts from the operating point of the held inputs
vdd ${power} 0 {vdd}
vss ${ground} 0 0

* inputs: s is the level held before the edge, d marks the driven pin, whose ramp
* starts tlead after the operating point
${input_sources}

xcell ${nodes} ${cell}

* every output carries the table's load unless a run gives it another
${load_caps}

.save ${saves}
.end
