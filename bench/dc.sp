Log pixel column, DC transfer of pixel 3
* Pixel 3 is swept over 21 log-spaced photocurrents from 500 pA to 50 nA
* while the other pixels sit at 500 pA and stay deselected.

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
Iph0 xdut.pd0 0 500p
Iph1 xdut.pd1 0 500p
Iph2 xdut.pd2 0 500p
Iph3 xdut.pd3 0 10n
Iph4 xdut.pd4 0 500p
Iph5 xdut.pd5 0 500p
Iph6 xdut.pd6 0 500p
Iph7 xdut.pd7 0 500p

xdut VDD 0 IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 COL column8

.control
let points = 21
let vout = vector(21)
let level = vector(2)
let step = 0

* sweep the photocurrent a tenth of a decade at a time
while step < points
  let current = 500e-12 * 10^(step / 10)
  alter iph3 dc = current
  op
  let vout[step] = v(col)
  let step = step + 1
end

* read the output at 10 nA, which lies between sweep points
alter iph3 dc = 10e-9
op
let level[0] = v(col)

* local slopes in mV/dec, output falls as current rises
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
.endc
.end
