* res_xhigh_po units of the stretch test: the smallest that it takes and a long one
.subckt units short long
XSHORT short 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=3
XLONG long 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=100
.ends units
