* igrav hand check: output edges of {cell} from pin {pin}
.lib "{model_library}" {section}
.include "{netlist}"
.temp {temperature}

* supplies
{supplies}

* rising ramp, settle, falling ramp, settle
vdrive {pin} 0 pwl(0 0 {rise_start} 0 {rise_end} {swing} {fall_start} {swing} {fall_end} 0 {stop} 0)

xdut {ports} {cell}
cload {output} 0 {load}

.control
set num_threads=1
tran {step} {stop} 0 {step}
meas tran output_before_rise find v({output}) at={rise_start}
meas tran output_before_fall find v({output}) at={fall_start}
meas tran fall_delay trig v({pin}) val={input_rise} rise=1 targ v({output}) val={output_fall} fall=1
meas tran fall_slew trig v({output}) val={upper_fall} fall=1 targ v({output}) val={lower_fall} fall=1
meas tran rise_delay trig v({pin}) val={input_fall} fall=1 targ v({output}) val={output_rise} rise=1
meas tran rise_slew trig v({output}) val={lower_rise} rise=1 targ v({output}) val={upper_rise} rise=1
.endc
.end
