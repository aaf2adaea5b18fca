* helvchar test cells: each one is wrong in one way, except good_1
.SUBCKT helvtest__good_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 $ inline comment
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=3 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS helvtest__good_1
.SUBCKT helvtest__few_nodes A VGND VNB VPB VPWR Y
MMIN1 Y A VGND nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS helvtest__few_nodes
.SUBCKT helvtest__bad_model A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_99v9 m=1 w=0.65 l=0.15 mult=1
.ENDS helvtest__bad_model
.SUBCKT helvtest__no_width A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 l=0.15 mult=1
.ENDS helvtest__no_width
.SUBCKT helvtest__bad_width A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65u l=0.15 mult=1
.ENDS helvtest__bad_width
.SUBCKT helvtest__m_zero A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=0 w=0.65 l=0.15 mult=1
.ENDS helvtest__m_zero
.SUBCKT helvtest__m_half A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=2.5 w=0.65 l=0.15 mult=1
.ENDS helvtest__m_half
.SUBCKT helvtest__extra_param A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 nf=2
.ENDS helvtest__extra_param
.SUBCKT helvtest__bare_resistor VGND VNB VPB VPWR HI LO
rI12 VGND LO sky130_fd_pr__res_generic_po
.ENDS helvtest__bare_resistor
.SUBCKT helvtest__diode VNB DIODE
dI7 VNB DIODE ndiode m=1 area=0.4347 pj=2.64
.ENDS helvtest__diode
.SUBCKT helvtest__wrong_ends A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS helvtest__other
.SUBCKT helvtest__unterminated A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.SUBCKT helvtest__after A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS helvtest__after
.SUBCKT helvtest__at_end A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
