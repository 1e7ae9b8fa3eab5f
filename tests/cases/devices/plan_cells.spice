* Cells for the size plan tests, in the form of the kit's cell netlist

* two n sizes, one of them twice, and one p size
.subckt case_nand A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X1 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 a_1# B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X4 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=550000u l=180000u
.ends

* n devices only
.subckt case_pulldown A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* a model without the kit's prefix
.subckt case_foreign A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VGND VNB nfet_plain w=420000u l=150000u
.ends

* a prefixed model that the kit does not define
.subckt case_unknown A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nokit_fet w=420000u l=150000u
.ends
