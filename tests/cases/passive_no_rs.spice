* res high parameters without the xhigh_po sheet resistance
.param sw_poly_head_res = {1.0+corner_factor*0.125}
