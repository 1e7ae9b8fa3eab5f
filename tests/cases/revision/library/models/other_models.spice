* cards that only section ff includes
.model ntwice.1 nmos
+ vth0 = 0.5

.model nother.1 nmos
+ vth0 = 0.6
