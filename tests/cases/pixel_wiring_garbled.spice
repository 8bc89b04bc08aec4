* Extracted-style column8 with a capacitor value that is not a number
.subckt column8 VDD GND VLOAD IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 COL
Cw1 pd3__label9xt2 GND 1f
Cw2 VDD pd3 2e-15x
.ends column8
