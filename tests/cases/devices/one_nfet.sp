* one nfet_01v8 at the width under test
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
vd d 0 1.8
vg g 0 0
vs s 0 0
xm d g s 0 sky130_fd_pr__nfet_01v8 w=$WIDTH l=0.15
.save i(vs)
.end
