* helvtest__good_1, in the form signoff extract writes
.subckt helvtest__good_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.27 ps=2.54 w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A Y 4.1e-16
Cw1 Y VGND 2.5f
.ends helvtest__good_1
