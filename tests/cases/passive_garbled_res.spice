* xhigh_po sheet resistance given without its equals sign
.param sw_sky130_fd_pr__res_xhigh_po_rs {2000.0+corner_factor*300.0}
.param sw_poly_head_res = {1.0+corner_factor*0.125}
