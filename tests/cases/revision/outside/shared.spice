* a card outside the library folder, which the copy must still reach
.model nshared.1 nmos
+ vth0 = 0.7
