Transimpedance front-end, DC response, linearity and input offset

Vdd VDD 0 {vdd}
Ibias VDD IBIAS {ibias}
Cload OUT 0 10p

* light the photodiode
Iph xdut.pd 0 dc 10n

xdut VDD 0 IBIAS OUT tia

.control
* read the output and the opamp's input offset at 10 nA
op
let vout_10n = v(out) * 1000
let vos = (v(xdut.ref) - v(xdut.pd)) * 1000
echo "vout_10n = $&vout_10n"
echo "vos = $&vos"

* fit a straight line to five points from 500 pA to 50 nA
dc Iph 500p 50n 12.375n
* the sweep's own points, 500 pA and four steps of 12.375 nA
let x = 500e-12 + 12.375e-9 * vector(5)
let y = v(out)
let n = length(y)
let mx = mean(x)
let my = mean(y)
let slope = mean((x - mx) * (y - my)) / mean((x - mx) * (x - mx))
let fit = my + slope * (x - mx)
let span = y[n - 1] - y[0]
let linearity_err = vecmax(abs(y - fit)) / span * 100
let vout_p1 = y[0] * 1000
let vout_p2 = y[1] * 1000
let vout_p3 = y[2] * 1000
let vout_p4 = y[3] * 1000
let vout_p5 = y[4] * 1000
let span_mv = span * 1000
echo "points = $&n"
echo "vout_p1 = $&vout_p1"
echo "vout_p2 = $&vout_p2"
echo "vout_p3 = $&vout_p3"
echo "vout_p4 = $&vout_p4"
echo "vout_p5 = $&vout_p5"
echo "span = $&span_mv"
echo "linearity_err = $&linearity_err"
.endc
.end
