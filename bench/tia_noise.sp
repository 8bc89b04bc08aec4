Transimpedance front-end, output noise from 1 to 10 kHz at 10 nA

Vdd VDD 0 {vdd}
Ibias VDD IBIAS {ibias}
Cload OUT 0 10p

* light the photodiode
Iph xdut.pd 0 dc 10n ac 1n

xdut VDD 0 IBIAS OUT tia

.control
noise v(out) Iph dec 50 1k 10k
setplot noise2
let vn_rms = onoise_total * 1e6
echo "vn_rms = $&vn_rms"
.endc
.end
