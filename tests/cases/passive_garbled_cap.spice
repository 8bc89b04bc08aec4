* cap high parameters, MIM capacitance per area without its closing brace
.param sw_fox_poly_cap = {1.0+corner_factor*0.19}
.param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16
.param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08}
