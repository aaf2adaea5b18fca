* helvchar test cells in the kit's SPICE style: each one is wrong in one way, except good_1
.subckt helvtest__good_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt helvtest__few_nodes A VGND VNB VPB VPWR Y
X0 VGND A Y sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt helvtest__bad_model A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_99v9 w=650000u l=150000u
.ends
.subckt helvtest__m_device A VGND VNB VPB VPWR Y
M0 VGND A Y VNB nshort w=650000u l=150000u
.ends
.subckt helvtest__unterminated A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
