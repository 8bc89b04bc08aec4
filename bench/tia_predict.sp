Transimpedance front-end, bandwidth for the model check

* Run this deck through bench/tia_predict.tcl, which fills in its placeholders.
.include "@HEADER@"
.include "@NETLIST@"

Vdd VDD 0 {vdd}
Ibias VDD IBIAS {ibias}
Cload OUT 0 10p

* light the photodiode
Iph xdut.pd 0 dc @IPH@ ac 1n

xdut VDD 0 IBIAS OUT tia

.control
op
let vout_sim = v(out) * 1000
echo "vout_sim = $&vout_sim"

* find the 3 dB corner
ac dec 50 10 100meg
let gain = vdb(out)
let target = gain[0] - 3
meas ac fcorner when vdb(out)=$&target fall=1
let f3db_sim = fcorner / 1000
echo "f3db_sim = $&f3db_sim"
.endc
.end
