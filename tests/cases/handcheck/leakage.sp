* igrav hand check: leakage of {cell} at {when}
.lib "{model_library}" {section}
.include "{netlist}"
.temp {temperature}
.option gmin=1e-15

* supplies
{supplies}

* inputs held at the state
{inputs}

xdut {ports} {cell}

.control
set num_threads=1
set numdgt=12
op
print {currents}
.endc
.end
