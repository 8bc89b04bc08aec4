Log pixel column, output noise of pixel 3 from 1 to 10 kHz

Vdd VDD 0 {vdd}
Ibias VDD IBIAS {ibias}
Cload COL 0 10p

* filter VLOAD at 10 Hz
Rfilter VDD VLOAD 1meg
Cfilter VLOAD 0 16n

* light the pixel with shot noise
* An ideal current source has no noise, so the photocurrent flows through a
* forward diode in a side branch, whose shot noise is 2 q I. The diode's
* anode is held by a large capacitor, so its whole noise current passes
* Vshot, and Fph draws that current with the noise out of PD. The pocket's
* share follows the same current.
.subckt light pd s vdd iph=500p iac=0
Ishot 0 anode dc {iph} ac {iac}
Dshot anode cathode hipla_shot
Vshot cathode 0 0
Chold anode 0 1
Vsense pd ph 0
Fph ph 0 Vshot 1
Fpocket vdd s Vsense {pocket_share}
Dpocket s vdd hipla_pocket area={pocket_area} pj={pocket_perim}
.ends light
.model hipla_shot d is=1e-16 n=1

* select pixel 3
Vsel0 SEL0 0 0
Vsel1 SEL1 0 0
Vsel2 SEL2 0 0
Vsel3 SEL3 0 {vdd}
Vsel4 SEL4 0 0
Vsel5 SEL5 0 0
Vsel6 SEL6 0 0
Vsel7 SEL7 0 0

* Give pixel 3's light an ac value, because ngspice needs one on the noise input source.
Xlight0 xdut.pd0 xdut.x0.s VDD light iph=500p
Xlight1 xdut.pd1 xdut.x1.s VDD light iph=500p
Xlight2 xdut.pd2 xdut.x2.s VDD light iph=500p
Xlight3 xdut.pd3 xdut.x3.s VDD light iph={iph} iac=1
Xlight4 xdut.pd4 xdut.x4.s VDD light iph=500p
Xlight5 xdut.pd5 xdut.x5.s VDD light iph=500p
Xlight6 xdut.pd6 xdut.x6.s VDD light iph=500p
Xlight7 xdut.pd7 xdut.x7.s VDD light iph=500p
Dpocket_top xdut.sdt VDD hipla_pocket area={pocket_area} pj={pocket_perim}
Dpocket_bottom xdut.sdb VDD hipla_pocket area={pocket_area} pj={pocket_perim}

xdut VDD 0 VLOAD IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 COL column8

.control
noise v(col) i.xlight3.ishot dec 100 1k 10k

* integrate the output noise
setplot noise2
let vn_rms = onoise_total * 1e6
echo "vn_rms = $&vn_rms"

* read the band-edge densities
setplot noise1
let vn_1k = onoise_spectrum[0] * 1e9
let vn_10k = onoise_spectrum[length(onoise_spectrum) - 1] * 1e9
echo "vn_1k = $&vn_1k"
echo "vn_10k = $&vn_10k"

* write the split for doc/studies/noise_split.tcl
* The second analysis writes its densities into the plot noise3.
noise v(col) i.xlight3.ishot dec 1 1k 10k 1
setplot noise3
set wr_vecnames
set wr_singlescale
wrdata noise_split.txt all
.endc
.end
