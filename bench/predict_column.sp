Log pixel column, slope and bandwidth of pixel 3 for the model check

* Run this deck through bench/predict.tcl, which fills in its placeholders.
.include "@HEADER@"
.include "@NETLIST@"

Vdd VDD 0 {vdd}
Ibias VDD IBIAS {ibias}
Cload COL 0 10p

* filter VLOAD at 10 Hz
Rfilter VDD VLOAD 1meg
Cfilter VLOAD 0 16n

* light the pixel and pocket
.subckt light pd s vdd iph=500p iac=0
Vsense pd ph 0
Iph ph 0 dc {iph} ac {iac}
Fpocket vdd s Vsense {pocket_share}
Dpocket s vdd hipla_pocket area={pocket_area} pj={pocket_perim}
.ends light

* select pixel 3
Vsel0 SEL0 0 0
Vsel1 SEL1 0 0
Vsel2 SEL2 0 0
Vsel3 SEL3 0 {vdd}
Vsel4 SEL4 0 0
Vsel5 SEL5 0 0
Vsel6 SEL6 0 0
Vsel7 SEL7 0 0

Xlight0 xdut.pd0 @SOURCE0@ VDD light iph=500p
Xlight1 xdut.pd1 @SOURCE1@ VDD light iph=500p
Xlight2 xdut.pd2 @SOURCE2@ VDD light iph=500p
Xlight3 xdut.pd3 @SOURCE@ VDD light iph=@IPH@ iac=1n
Xlight4 xdut.pd4 @SOURCE4@ VDD light iph=500p
Xlight5 xdut.pd5 @SOURCE5@ VDD light iph=500p
Xlight6 xdut.pd6 @SOURCE6@ VDD light iph=500p
Xlight7 xdut.pd7 @SOURCE7@ VDD light iph=500p
Dpocket_top xdut.sdt VDD hipla_pocket area={pocket_area} pj={pocket_perim}
Dpocket_bottom xdut.sdb VDD hipla_pocket area={pocket_area} pj={pocket_perim}

xdut VDD 0 VLOAD IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 COL column8

.control
* Create levels before the first analysis, so that it sits in the constant
* plot and outlasts each op.
let levels = vector(2)

* read the operating point
alter i.xlight3.iph dc = @IPH@
op
let vpd = v(xdut.pd3) * 1000
let vsource = v(@SOURCE@) * 1000
let vcol = v(col) * 1000
echo "vpd_sim = $&vpd"
echo "vs_sim = $&vsource"
echo "vcol_sim = $&vcol"

* measure the local slope
alter i.xlight3.iph dc = @LOW@
op
let levels[0] = v(col)
alter i.xlight3.iph dc = @HIGH@
op
let levels[1] = v(col)
let slope = (levels[0] - levels[1]) / 0.1 * 1000
echo "slope_sim = $&slope"

* find the 3 dB corner
alter i.xlight3.iph dc = @IPH@
ac dec 100 10 100meg
let gain = vdb(col)
let target = gain[0] - 3
meas ac fcorner when vdb(col)=$&target fall=1
let f3db = fcorner / 1000
echo "f3db_sim = $&f3db"
.endc
.end
