* res_xhigh_po bodies of the draw test, on the fixed-width subcircuit and the kit's own
XA a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=3
XB b 0 0 sky130_fd_pr__res_xhigh_po w=2 l=20 mult=1
XC c 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=100
