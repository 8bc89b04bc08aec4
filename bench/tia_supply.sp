Transimpedance front-end, supply current at 50 nA

Vdd VDD 0 {vdd}
Ibias VDD IBIAS {ibias}
Cload OUT 0 10p

* light the photodiode
Iph xdut.pd 0 dc 50n

xdut VDD 0 IBIAS OUT tia

.control
op

* read the supply current, the bias current included
let idd = -i(vdd) * 1e6
echo "idd = $&idd"
.endc
.end
