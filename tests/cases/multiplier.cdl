* helvchar test cells: one transistor drawn with m=4 and with m=1, in the kit's CDL style
.SUBCKT helvtest__mos_m4 D G S B
*.PININFO D:I G:I S:I B:I
MMN1 D G S B nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS helvtest__mos_m4
.SUBCKT helvtest__mos_m1 D G S B
*.PININFO D:I G:I S:I B:I
MMN1 D G S B nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS helvtest__mos_m1
