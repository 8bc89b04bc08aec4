* Extracted-style column8 with known wiring on pd3 and COL
* pd3 to quiet nets: 1 + 2 + 4 fF = 7 fF
* pd3 to the follower's source and to COL: 0.5 + 0.25 fF = 0.75 fF
* COL to quiet nets and to another pixel's source: 10 + 20 + 0.1 fF = 30.1 fF
* COL to pixel 3's source and photodiode is left out, because they move with it
* Capacitors between pieces of one net and those on other nets are ignored.
.subckt column8 VDD GND VLOAD IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 COL
X1 GND pd3__label9xt2 sky130_fd_pr__diode_pw2nd_05v5 perim=80 area=400
Cw1 pd3__label9xt2 GND 1f
Cw2 VDD pd3 2e-15
Cw3 pd3__label9xt1 SEL3__label17xt0 0.004p
Cw4 pd3 x3_s__w_5406_43846t2 0.5f
Cw5 COL__label22xn1 pd3__label9xt2 2.5e-16
Cw6 pd3 pd3__label9xt0 9f
Cw7 COL GND__label4xt2 10f
Cw8 VDD COL__label22xt5 2e-14
Cw9 COL x2_s 0.1f
Cw10 COL x3_s 3f
Cw11 pd2 GND 5f
Rw1 pd3 pd3__label9xt0 14.3
.ends column8
