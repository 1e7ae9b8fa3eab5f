* n and p cards of the model revision tests
.include "../../outside/shared.spice"
.include ../models/inside.spice
.model ncase.1 nmos
+ level = 54 lmin = 1.5e-07 lmax = 1.8e-07 wmin = 4.2e-07 wmax = 5.5e-07
* a comment inside the card
+ vth0 = 0.5 lvth0 = -1e-9 k1 = 0.4

.model ncase.2 nmos
+ level = 54 vth0 = 0.52
+ k1 = 0.4 VTH0 = 0.53

.model ncase.3 nmos (level=54 vth0=0.55 k1=0.4)

.model pcase.1 pmos
+ level = 54 vth0 = {-0.4+delta} k1 = 0.4

.model ntwice.1 nmos
+ vth0 = 0.5
