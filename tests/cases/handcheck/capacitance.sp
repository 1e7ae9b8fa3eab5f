* igrav hand check: capacitance of {cell} pin {pin}
.lib "{model_library}" {section}
.include "{netlist}"
.temp {temperature}
.option gmin=1e-15

* supplies
{supplies}

* side inputs that let the pin through
{sides}

* any preamble, then rising ramp, settle, falling ramp, settle
vdrive {pin} 0 pwl({drive})

xdut {ports} {cell}
cload {output} 0 {load}

.control
set num_threads=1
tran {step} {stop} 0 {step}
meas tran charge_rise integ i(vdrive) from={rise_start} to={rise_end}
meas tran charge_rise_settle integ i(vdrive) from={rise_end} to={fall_start}
meas tran charge_fall integ i(vdrive) from={fall_start} to={fall_end}
meas tran charge_fall_settle integ i(vdrive) from={fall_end} to={stop}
meas tran output_before_rise find v({output}) at={rise_start}
meas tran output_before_fall find v({output}) at={fall_start}
meas tran output_end find v({output}) at={stop}
.endc
.end
