* igrav direct run: {cell}, {pin} {input_edge} to {output} {output_edge}
.lib "{model_library}" {section}
.include "{netlist}"
.temp {temperature}
.option gmin=1e-15

* supplies
{supplies}

* side inputs that let the pin through
{sides}

* one straight ramp of the header's shape
vdrive {pin} 0 pwl(0 {from} {ramp_start} {from} {ramp_end} {to} {stop} {to})

xdut {ports} {cell}
cload {output} 0 {load}

.control
set num_threads=1
tran {step} {stop} 0 {step}
meas tran output_before find v({output}) at={ramp_start}
meas tran output_end find v({output}) at={end}
meas tran delay trig v({pin}) val={input_threshold} {input_edge}=1 targ v({output}) val={output_threshold} {output_edge}=1
meas tran slew trig v({output}) val={slew_first} {output_edge}=1 targ v({output}) val={slew_second} {output_edge}=1
.endc
.end
