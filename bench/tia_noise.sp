Transimpedance front-end, output noise from 1 to 10 kHz at 10 nA

Vdd VDD 0 {vdd}
Ibias VDD IBIAS {ibias}
Cload OUT 0 10p

* light the photodiode with shot noise
* An ideal current source has no noise, so the photocurrent flows through a
* forward diode in a side branch, as in the column's noise bench, and Fph
* draws it with its 2 q I shot noise out of PD.
Ishot 0 anode dc 10n ac 1
Dshot anode cathode hipla_shot
Vshot cathode 0 0
Chold anode 0 1
Fph xdut.pd 0 Vshot 1
.model hipla_shot d is=1e-16 n=1

xdut VDD 0 IBIAS OUT tia

.control
noise v(out) Ishot dec 50 1k 10k
setplot noise2
let vn_rms = onoise_total * 1e6
echo "vn_rms = $&vn_rms"
.endc
.end
