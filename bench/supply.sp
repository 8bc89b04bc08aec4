Log pixel column, supply current with every pixel at 50 nA

Vdd VDD 0 {vdd}
Ibias VDD IBIAS {ibias}
Cload COL 0 10p

Vsel0 SEL0 0 0
Vsel1 SEL1 0 0
Vsel2 SEL2 0 0
Vsel3 SEL3 0 {vdd}
Vsel4 SEL4 0 0
Vsel5 SEL5 0 0
Vsel6 SEL6 0 0
Vsel7 SEL7 0 0

* photocurrents, cathode to ground
Iph0 xdut.pd0 0 50n
Iph1 xdut.pd1 0 50n
Iph2 xdut.pd2 0 50n
Iph3 xdut.pd3 0 50n
Iph4 xdut.pd4 0 50n
Iph5 xdut.pd5 0 50n
Iph6 xdut.pd6 0 50n
Iph7 xdut.pd7 0 50n

xdut VDD 0 IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 COL column8

.control
op

* supply current in uA, the reference current included
let idd = -i(vdd) * 1e6
echo "idd = $&idd"
.endc
.end
