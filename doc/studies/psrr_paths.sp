Supply rejection split by branch
* Schematic, one pixel on a 10 pF column at ss, 1.62 V, 85 C, 500 pA, with
* ML's gate on a quiet line. Each branch has its own supply source, and the
* ripple is applied to one branch at a time: the load's drain, the
* follower's drain and the select gate. The bias reference is an ideal
* current source, so it has no path.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.62 iph=500p
.temp 85

XD 0 PD sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80
XML VDDL VG PD 0 sky130_fd_pr__nfet_01v8 w=10 l=1
XMF VDDF PD S S sky130_fd_pr__nfet_01v8 w=4 l=1
XMS S VDDS COL 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Vload VDDL 0 dc {vdd} ac 0
Vfollower VDDF 0 dc {vdd} ac 0
Vselect VDDS 0 dc {vdd} ac 0
Vbias VDDB 0 dc {vdd} ac 0
Vgate VG 0 dc {vdd}
Ibias VDDB IB 2u
XMREF IB IB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
XMOUT COL IB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
Iph PD 0 {iph}
Cload COL 0 10p

.control
set num_threads=1
foreach branch vload vfollower vselect
  alter $branch acmag = 1
  ac dec 10 100 10k
  meas ac gain_1k find vdb(col) at=1k
  echo "$branch: gain_1k = $&gain_1k dB"
  alter $branch acmag = 0
end
.endc
.end
