* three fingers of one pair, a lone switch and a load, as Magic writes them
.subckt cell vss g a b
X0 a g x1/s# vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X1 x1/s# g a vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X2 a g x1/s# vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X3 b x1/s# a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X4 a x1/b vss sky130_fd_pr__res_high_po_1p41 l=1.8
C0 a b 2.5f
C1 x1/s# vss 1e-15 $ **FLOATING
C2 a g 0
.ends
