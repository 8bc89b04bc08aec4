* column8 whose load names a model that no kit holds
.subckt logpixel_dummy VDD GND VLOAD VKEEP COL S
XD GND PD sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80
XML VDD VLOAD PD GND nokit_nfet w=10 l=1
XMF VDD PD S S sky130_fd_pr__nfet_01v8 w=4 l=1
XMS S GND COL GND sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMK S VKEEP GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=8
.ends logpixel_dummy
.subckt logpixel VDD GND VLOAD VKEEP SEL COL PD
XD GND PD sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80
XML VDD VLOAD PD GND nokit_nfet w=10 l=1
XMF VDD PD S S sky130_fd_pr__nfet_01v8 w=4 l=1
XMS S SEL COL GND sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMK S VKEEP GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=8
.ends logpixel
.subckt column_bias GND IBIAS COL
XMREF IBIAS IBIAS GND GND sky130_fd_pr__nfet_01v8 w=10 l=2
XMOUT0 COL IBIAS GND GND sky130_fd_pr__nfet_01v8 w=10 l=2
.ends column_bias
.subckt column8 VDD GND VLOAD IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 COL
XDT VDD GND VLOAD IBIAS COL sdt logpixel_dummy
X0 VDD GND VLOAD IBIAS SEL0 COL pd0 logpixel
X1 VDD GND VLOAD IBIAS SEL1 COL pd1 logpixel
X2 VDD GND VLOAD IBIAS SEL2 COL pd2 logpixel
X3 VDD GND VLOAD IBIAS SEL3 COL pd3 logpixel
X4 VDD GND VLOAD IBIAS SEL4 COL pd4 logpixel
X5 VDD GND VLOAD IBIAS SEL5 COL pd5 logpixel
X6 VDD GND VLOAD IBIAS SEL6 COL pd6 logpixel
X7 VDD GND VLOAD IBIAS SEL7 COL pd7 logpixel
XDB VDD GND VLOAD IBIAS COL sdb logpixel_dummy
XBIAS GND IBIAS COL column_bias
.ends column8
