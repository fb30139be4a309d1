* a netlist with no res_xhigh_po body
.subckt load top VSS
XR1 top VSS VSS sky130_fd_pr__res_high_po_1p41 l=20
XM1 top top VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
.ends load
