Log pixel column, DC transfer of pixel 3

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

Xlight0 xdut.pd0 xdut.x0.s VDD light iph=500p
Xlight1 xdut.pd1 xdut.x1.s VDD light iph=500p
Xlight2 xdut.pd2 xdut.x2.s VDD light iph=500p
Xlight3 xdut.pd3 xdut.x3.s VDD light iph=10n
Xlight4 xdut.pd4 xdut.x4.s VDD light iph=500p
Xlight5 xdut.pd5 xdut.x5.s VDD light iph=500p
Xlight6 xdut.pd6 xdut.x6.s VDD light iph=500p
Xlight7 xdut.pd7 xdut.x7.s VDD light iph=500p
Dpocket_top xdut.sdt VDD hipla_pocket area={pocket_area} pj={pocket_perim}
Dpocket_bottom xdut.sdb VDD hipla_pocket area={pocket_area} pj={pocket_perim}

xdut VDD 0 VLOAD IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 COL column8

.control
let points = 21
let vout = vector(21)
let level = vector(2)
let step = 0

* sweep pixel 3 in tenth decades
while step < points
  let current = 500e-12 * 10^(step / 10)
  alter i.xlight3.iph dc = current
  op
  let vout[step] = v(col)
  let step = step + 1
end

* read COL at 10 nA
alter i.xlight3.iph dc = 10e-9
op
let level[0] = v(col)

* find the highest deselected source
let sources = vector(9)
let sources[0] = v(xdut.x0.s)
let sources[1] = v(xdut.x1.s)
let sources[2] = v(xdut.x2.s)
let sources[3] = v(xdut.x4.s)
let sources[4] = v(xdut.x5.s)
let sources[5] = v(xdut.x6.s)
let sources[6] = v(xdut.x7.s)
let sources[7] = v(xdut.sdt)
let sources[8] = v(xdut.sdb)
let source_max = vecmax(sources) * 1000
let source_room = (v(vdd) - vecmax(sources)) * 1000

* take local slopes in mV/dec
let slope = (vout[0,19] - vout[1,20]) / 0.1 * 1000
let slope_min = vecmin(slope)
let slope_max = vecmax(slope)
let vout_10n = level[0] * 1000
let vcol_min = vout[20] * 1000
let swing = (vout[0] - vout[20]) * 1000

echo "slope_min = $&slope_min"
echo "slope_max = $&slope_max"
echo "vout_10n = $&vout_10n"
echo "vcol_min = $&vcol_min"
echo "swing = $&swing"
echo "source_max = $&source_max"
echo "source_room = $&source_room"
.endc
.end
