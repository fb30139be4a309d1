* a res_xhigh_po unit just under the shortest length that the stretch takes
XSHORT top 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.995
