* netlist with every kind of line around its res_xhigh_po bodies
.subckt mixed top mid VSS
XR1 top mid VSS sky130_fd_pr__res_xhigh_po_1p41 L=12 mult=1 m=1
* a comment between the bodies   
XM1 mid mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XR2 mid VSS
+ VSS sky130_fd_pr__res_xhigh_po
+ w = 2.85 l = 40

XR3 mid VSS VSS sky130_fd_pr__res_high_po_1p41 l=5
R4 top VSS 1e6
.ends mixed
