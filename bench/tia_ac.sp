Transimpedance front-end, small-signal bandwidth and peaking

.param iph=10n
Vdd VDD 0 {vdd}
Ibias VDD IBIAS {ibias}
Cload OUT 0 10p

* light the photodiode
Iph xdut.pd 0 dc {iph} ac 1n

xdut VDD 0 IBIAS OUT tia

.control
ac dec 50 10 100meg

* find the 3 dB corner and the peak above the low-frequency gain
let gain = vdb(out)
let target = gain[0] - 3
meas ac fcorner when vdb(out)=$&target fall=1
let f3db = fcorner / 1000
let peaking = vecmax(gain) - gain[0]
echo "f3db = $&f3db"
echo "peaking = $&peaking"
.endc
.end
