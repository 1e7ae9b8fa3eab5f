* igrav device check at {{corner}}, {{point}}, by ngspice -b and .measure
.lib "{{model_library}}" {{section}}
.temp {{temperature}}
.option gmin={{gmin}}{{options}}

* supply and swept gate
vdd supply 0 {{supply}}
vg gate 0 0

* p devices are mirrored below ground, with source and body at 0 V
edp drain_p 0 supply 0 -1
egp gate_p 0 gate 0 -1

{{devices}}
.save {{saves}}

.control
{{control}}
quit
.endc
.end
