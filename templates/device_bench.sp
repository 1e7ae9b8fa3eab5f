* igrav device bench at {{corner}}
.lib "{{model_library}}" {{section}}
.temp {{temperature}}
.option gmin={{gmin}}{{options}}

* drain supply and swept gate
vdd supply 0 {{supply}}
vg gate 0 0

* p devices are mirrored, with the gate at the supply less the swept value
egp gate_p 0 supply gate 1

* one 0 V source at each source terminal carries the channel current
{{devices}}
.save {{saves}}
.end
