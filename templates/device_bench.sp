* igrav device bench at {{corner}}
.lib "{{model_library}}" {{section}}
.temp {{temperature}}
.option gmin={{gmin}}{{options}}

* drain supply and swept gate
vdd supply 0 {{supply}}
vg gate 0 0

* p devices are mirrored below ground, with source and body at 0 V. A source at the
* supply resolved its current only to 4.3e-19 A, which gave SS a noise of several
* mV/dec on pfet_01v8_hvt at ff, where Ioff is about 3e-17 A.
edp drain_p 0 supply 0 -1
egp gate_p 0 gate 0 -1

* one 0 V source at each source terminal carries the channel current
{{devices}}
.save {{saves}}
.end
