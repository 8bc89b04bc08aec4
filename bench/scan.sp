Log pixel column, scan of the eight pixels by the address sequencer

Vdd VDD 0 {vdd}
Ibias VDD IBIAS {ibias}
Cload COL 0 10p

* filter VLOAD at 10 Hz
Rfilter VDD VLOAD 1meg
Cfilter VLOAD 0 16n

* light the pixel and pocket
.subckt light pd s vdd iph=500p tone=1k depth=0.15
Vsense pd ph 0
Iph ph 0 dc {iph} sin({iph} {depth*iph} {tone})
Fpocket vdd s Vsense {pocket_share}
Dpocket s vdd hipla_pocket area={pocket_area} pj={pocket_perim}
.ends light

* alternate dim and bright pixels
Xlight0 xdut.pd0 xdut.x0.s VDD light iph=500p tone=9.9k
Xlight1 xdut.pd1 xdut.x1.s VDD light iph=50n tone=8.8k
Xlight2 xdut.pd2 xdut.x2.s VDD light iph=965.3p tone=1.6k
Xlight3 xdut.pd3 xdut.x3.s VDD light iph=25.90n tone=7.6k
Xlight4 xdut.pd4 xdut.x4.s VDD light iph=1.864n tone=2.8k
Xlight5 xdut.pd5 xdut.x5.s VDD light iph=13.41n tone=6.4k
Xlight6 xdut.pd6 xdut.x6.s VDD light iph=3.598n tone=4.0k
Xlight7 xdut.pd7 xdut.x7.s VDD light iph=6.947n tone=5.2k
Dpocket_top xdut.sdt VDD hipla_pocket area={pocket_area} pj={pocket_perim}
Dpocket_bottom xdut.sdb VDD hipla_pocket area={pocket_area} pj={pocket_perim}

* Clock with a sine that the bridge squares, because pulse edges are breakpoints that cut the step.
Vclk CLK 0 sin({vdd/2} {vdd/2} 10k 0 0 -90)
Vrst RST 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
Aclock [CLK RST] [clk_d rst_d] sequencer_in
Asequencer [clk_d rst_d] [sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] null sequencer
Aselect [sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d]
+ [SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7] sequencer_out
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model sequencer d_cosim simulation="$ROOT/build/rtl/sequencer.so"
.model sequencer_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n

xdut VDD 0 VLOAD IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 COL column8

.control
* run two full scans
set scan_stop = 40e-3

* Stop at 80000 time points, so that a collapsed step cannot run on.
stop after 80000
tran 2u $scan_stop 0 2u

* write the simulated plan
echo "stop $scan_stop" > scan_plan.txt
foreach pixel 0 1 2 3 4 5 6 7
  let source = @i.xlight{$pixel}.iph[sin]
  let level = source[0]
  let depth = source[1] / source[0]
  let tone = source[2]
  echo "pixel $pixel $&level $&depth $&tone" >> scan_plan.txt
end

* write the waveforms
set wr_singlescale
set wr_vecnames
wrdata scan.txt v(vdd) v(col) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
.endc
.end
