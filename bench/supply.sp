Log pixel column, supply current with every pixel at 50 nA

Vdd VDD 0 {vdd}
Ibias VDD IBIAS {ibias}
Cload COL 0 10p

* filter VLOAD at 10 Hz
Rfilter VDD VLOAD 1meg
Cfilter VLOAD 0 16n

* light the pixel and pocket
.subckt light pd s vdd iph=500p iac=0
Vsense pd ph 0
Iph ph 0 dc {iph} ac {iac}
Fpocket vdd s Vsense {pocket_share}
Dpocket s vdd hipla_pocket area={pocket_area} pj={pocket_perim}
.ends light

* select pixel 3
Vsel0 SEL0 0 0
Vsel1 SEL1 0 0
Vsel2 SEL2 0 0
Vsel3 SEL3 0 {vdd}
Vsel4 SEL4 0 0
Vsel5 SEL5 0 0
Vsel6 SEL6 0 0
Vsel7 SEL7 0 0

Xlight0 xdut.pd0 xdut.x0.s VDD light iph=50n
Xlight1 xdut.pd1 xdut.x1.s VDD light iph=50n
Xlight2 xdut.pd2 xdut.x2.s VDD light iph=50n
Xlight3 xdut.pd3 xdut.x3.s VDD light iph=50n
Xlight4 xdut.pd4 xdut.x4.s VDD light iph=50n
Xlight5 xdut.pd5 xdut.x5.s VDD light iph=50n
Xlight6 xdut.pd6 xdut.x6.s VDD light iph=50n
Xlight7 xdut.pd7 xdut.x7.s VDD light iph=50n
Dpocket_top xdut.sdt VDD hipla_pocket area={pocket_area} pj={pocket_perim}
Dpocket_bottom xdut.sdb VDD hipla_pocket area={pocket_area} pj={pocket_perim}

xdut VDD 0 VLOAD IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 COL column8

.control
op

* read the supply current
let idd = -i(vdd) * 1e6
echo "idd = $&idd"
.endc
.end
