Log pixel column, photocurrent reach of every pixel
* Each pixel is selected in turn and only its own source is stepped from
* 500 pA to 50 nA. A source that misses its photodiode net gives no swing.

Vdd VDD 0 {vdd}
Ibias VDD IBIAS {ibias}
Cload COL 0 10p

Vsel0 SEL0 0 0
Vsel1 SEL1 0 0
Vsel2 SEL2 0 0
Vsel3 SEL3 0 0
Vsel4 SEL4 0 0
Vsel5 SEL5 0 0
Vsel6 SEL6 0 0
Vsel7 SEL7 0 0

* photocurrents, cathode to ground
Iph0 xdut.pd0 0 500p
Iph1 xdut.pd1 0 500p
Iph2 xdut.pd2 0 500p
Iph3 xdut.pd3 0 500p
Iph4 xdut.pd4 0 500p
Iph5 xdut.pd5 0 500p
Iph6 xdut.pd6 0 500p
Iph7 xdut.pd7 0 500p

xdut VDD 0 IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 COL column8

.control
let high = vector(8)
let low = vector(8)
let level = vector(1)
let pixel = 0

* read the corner's supply for the select level
op
let level[0] = v(vdd)

* step each pixel's own source while it is selected
foreach index 0 1 2 3 4 5 6 7
  alter vsel$index dc = $&level
  op
  let high[pixel] = v(col)
  alter iph$index dc = 50e-9
  op
  let low[pixel] = v(col)
  alter iph$index dc = 500e-12
  alter vsel$index dc = 0
  let pixel = pixel + 1
end

let swing = (high - low) * 1000
let swing_min = vecmin(swing)
let swing_max = vecmax(swing)
echo "swing_min = $&swing_min"
echo "swing_max = $&swing_max"
.endc
.end
