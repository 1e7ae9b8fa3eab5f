* a card that the library reaches with a relative path inside its folder
.model ninside.1 nmos
+ vth0 = 0.65
