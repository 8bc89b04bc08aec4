Keeper current against the column bias
* The mirror master of column_bias carries ibias and its gate line biases
* every keeper. The keeper's drain sits at 0.8 V, inside the range of a
* deselected follower's source. Replace CORNER, VDDV and TEMPV first.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include ../../cells/column_bias.spice
.include ../../signoff/column8.param
.param vdd=VDDV
.temp TEMPV

Vdd VDD 0 {vdd}
Ibias VDD IBIAS {ibias}
Vcol COL 0 0.5
XBIAS 0 IBIAS COL column_bias
Vdrain S 0 0.8
XMK S IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8

.control
set num_threads=1
op
let keeper = -i(vdrain) * 1e9
let column = -i(vcol) * 1e6
echo "keeper_nA = $&keeper"
echo "column_uA = $&column"
.endc
.end
