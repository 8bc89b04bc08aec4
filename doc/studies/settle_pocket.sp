Settling after a long deselect with the pocket junction current
* Schematic, two pixels on a 10 pF column at ss, 1.62 V, 85 C. Pixel B's
* p-well to deep n-well junction is a current from VDD into the follower
* source (0 or 17 pA) across 20 fF. Pixel A (50 nA) is read for 10 ms,
* then pixel B (500 pA) is selected.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.62 ij=17p
.temp 85

.subckt pix VDD GND SEL COL PD S
XD GND PD sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80
XML VDD VDD PD GND sky130_fd_pr__nfet_01v8 w=10 l=1
XMF VDD PD S S sky130_fd_pr__nfet_01v8 w=4 l=1
XMS S SEL COL GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

Vdd VDD 0 {vdd}
Ibias VDD IB 2u
XMREF IB IB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
XMOUT COL IB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
XA VDD 0 SELA COL PDA SA pix
XB VDD 0 SELB COL PDB SB pix
IPA PDA 0 50n
IPB PDB 0 500p
IJ VDD SB dc {ij}
CJ VDD SB 20f
Cload COL 0 10p
VA SELA 0 pwl(0 {vdd} 10m {vdd} 10.00001m 0)
VB SELB 0 pwl(0 0 10.00002m 0 10.00003m {vdd})

.control
set num_threads=1
foreach current 0 17p
  alterparam ij=$current
  reset
  tran 0.1u 10.6m 0 5u

  * settle time to 2 mV of the final value, from the select change at 10 ms
  let final = v(col)[length(v(col))-1]
  let low = final - 2m
  meas tran source_before find v(sb) at=9.99m
  meas tran crossing when v(col)=$&low cross=last
  let t_settle = (crossing - 10m) * 1e6
  echo "junction $current: t_settle = $&t_settle us"
end
.endc
.end
