* rc step through the shared library
vin in 0 pulse(0 1.8 100p 1p 1p 20n 40n)
r1 in out 1k
c1 out 0 1p
.save v(in) v(out) i(vin)
.end
