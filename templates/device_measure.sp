* igrav device check at {{corner}}, {{point}}, by ngspice -b and .measure
.lib "{{model_library}}" {{section}}
.temp {{temperature}}
.option gmin={{gmin}}{{options}}

* supply, swept gate, and the gate of the mirrored p devices
vdd supply 0 {{supply}}
vg gate 0 0
egp gate_p 0 supply gate 1

{{devices}}
.save {{saves}}

.control
{{control}}
quit
.endc
.end
