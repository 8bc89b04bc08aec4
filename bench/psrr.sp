Log pixel column, supply rejection at 1 kHz

Vdd VDD 0 dc {vdd} ac 1
Ibias VDD IBIAS {ibias}
Cload COL 0 10p

Vsel0 SEL0 0 0
Vsel1 SEL1 0 0
Vsel2 SEL2 0 0
* the select driver's high level is VDD, so it carries the ripple too
Vsel3 SEL3 VDD 0
Vsel4 SEL4 0 0
Vsel5 SEL5 0 0
Vsel6 SEL6 0 0
Vsel7 SEL7 0 0

* photocurrents, cathode to ground
Iph0 xdut.pd0 0 500p
Iph1 xdut.pd1 0 500p
Iph2 xdut.pd2 0 500p
Iph3 xdut.pd3 0 {iph}
Iph4 xdut.pd4 0 500p
Iph5 xdut.pd5 0 500p
Iph6 xdut.pd6 0 500p
Iph7 xdut.pd7 0 500p

xdut VDD 0 IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 COL column8

.control
ac dec 10 100 10k

* rejection in dB, the ripple enters at VDD only
meas ac gain_1k find vdb(col) at=1k
let psrr_1k = -gain_1k
echo "psrr_1k = $&psrr_1k"
.endc
.end
