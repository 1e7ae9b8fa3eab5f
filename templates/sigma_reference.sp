* igrav sigma reference {{cell}} at {{corner}}, {{arc}}
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
.temp {{temperature}}

* supplies
{{supplies}}

* side inputs that let the arc through
{{sides}}

* switching inputs, altered for every point
{{source}}

Xdut {{ports}} {{cell}}
Cload {{output}} 0 1e-15

* delay and transition of both output edges, and the checks of the window
{{measures}}

.control
{{control}}
.endc
.end
