* igrav hand check: {purpose} of {cell}
.lib "{model_library}" {section}
.include "{netlist}"
.temp {temperature}
.option gmin=1e-15

* supplies
{supplies}

* one latch a case, each with its own enable, data and load
{cases}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
wrdata {waveforms} {vectors}
.endc
.end
