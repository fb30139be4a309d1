* a res_xhigh_po unit just under the narrowest width that the stretch takes
XNARROW top 0 0 sky130_fd_pr__res_xhigh_po w=1.405 l=20
