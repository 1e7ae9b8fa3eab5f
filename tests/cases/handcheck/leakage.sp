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

* stored state of a closed latch, from the end of the transient that wrote it
{nodeset}

.control
set num_threads=1
set numdgt=12
op
print {printed}
.endc
.end
