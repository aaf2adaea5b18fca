* helvchar test cells: nfet_01v8 around the narrowest width that its continuous model takes
.SUBCKT helvtest__narrow D G S B
MN1 D G S B nfet_01v8 m=1 w=0.36 l=0.15 mult=1
MN2 D G S B nfet_01v8 m=1 w=0.41 l=0.175 mult=1
MN3 D G S B nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MN4 D G S B pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1
.ENDS helvtest__narrow
.SUBCKT helvtest__too_narrow D G S B
MN1 D G S B nfet_01v8 m=1 w=0.35 l=0.15 mult=1
.ENDS helvtest__too_narrow
.SUBCKT helvtest__too_long D G S B
MN1 D G S B nfet_01v8 m=1 w=0.36 l=0.19 mult=1
.ENDS helvtest__too_long
.SUBCKT helvtest__at_length_edge D G S B
MN1 D G S B nfet_01v8 m=1 w=0.41 l=0.18 mult=1
.ENDS helvtest__at_length_edge
