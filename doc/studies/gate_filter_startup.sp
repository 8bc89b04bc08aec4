Start-up and ripple of a leakage-filtered gate line
* A diode-connected pfet from VDD and a 10 x 10 um MOS capacitor make VG.
* Run with sed substitution of CORNER, VDDV, TEMPV, DEVICE, WW and LL.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMPV

Vdd VDD 0 dc VDDV ac 1 pwl(0 0 10u VDDV)
XMR VG VG VDD VDD DEVICE w=WW l=LL
XMC 0 VG 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10

.control
set num_threads=1
op
ac dec 10 1 10k
meas ac ripple_1k find vdb(vg) at=1k

* time for VG to come within 10 mV of VDD after a 10 us ramp
tran 100u 10 0 10m
let gap = v(vdd) - v(vg)
meas tran t_10mv when gap=10m fall=1
.endc
.end
