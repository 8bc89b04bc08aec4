Supply rejection with the load gate on a filtered line
* Schematic, one pixel on a 10 pF column. Run with sed substitution of
* CORNER, VDDV and TEMPV (doc/design_review.rst gives the loop). ML's gate
* sits on VG, which a diode-connected high-Vt pfet and a 10 x 10 um MOS
* capacitor low-pass filter from VDD.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.param vdd=VDDV iph=10n
.temp TEMPV

.subckt pix VDD VG GND SEL COL PD
XD GND PD sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80
XML VDD VG PD GND sky130_fd_pr__nfet_01v8 w=10 l=1
XMF VDD PD S S sky130_fd_pr__nfet_01v8 w=4 l=1
XMS S SEL COL GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

Vdd VDD 0 dc {vdd} ac 1
XMR VG VG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4
XMC 0 VG 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10
Ibias VDD IB 2u
XMREF IB IB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
XMOUT COL IB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
X1 VDD VG 0 VDD COL PD pix
Iph PD 0 {iph}
Cload COL 0 10p

.control
set num_threads=1
foreach current 500p 10n 50n
  alterparam iph=$current
  reset
  ac dec 10 1 10k
  meas ac gain_col find vdb(col) at=1k
  meas ac gain_vg find vdb(vg) at=1k
  let psrr_1k = -gain_col
  echo "iph $current: psrr_1k = $&psrr_1k dB"
end
.endc
.end
