* igrav cell bench {{cell}} at {{corner}}
.lib "{{model_library}}" {{section}}
.temp {{temperature}}
.option gmin={{gmin}}

{{subckt}}

* supplies
{{supplies}}

* inputs, altered for every arc and point
{{inputs}}

Xdut {{ports}} {{cell}}
Cload {{output}} 0 {{load}}

.save {{saves}}
.end
