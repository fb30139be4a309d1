* a res_xhigh_po body whose length is not a number
.subckt load top VSS
XR1 top VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=20
XR2 top VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=2O
.ends load
