* Behavioural stand-in for column8 whose output has no pole below 1 GHz
* COL follows the selected pixel's current with slope_low (V/dec) up to 5 nA
* and slope_high above, scaled by 1 + tilt * (k - 3.5) for pixel k, plus
* half of VDD. A 1 Ohm output resistor leaves the bench's 10 pF with a pole
* far above the AC sweep. VDD feeds every photodiode and a 1 MOhm load, and
* VLOAD is left unloaded. The source S of pixel k sits at source_k
* (source_top and source_bottom for the dummies) behind 1 kOhm, which sinks
* the pocket current.
.subckt column8_source GND level=0
Vlevel held GND {level}
Rsource s held 1k
.ends column8_source

.subckt column8 VDD GND VLOAD IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 COL
Rbias IBIAS GND 100k
Rload VDD GND 1meg
Vs0 VDD pd0 0
Vs1 VDD pd1 0
Vs2 VDD pd2 0
Vs3 VDD pd3 0
Vs4 VDD pd4 0
Vs5 VDD pd5 0
Vs6 VDD pd6 0
Vs7 VDD pd7 0
Vsdt sdt_held GND {source_top}
Rsdt sdt sdt_held 1k
x0 GND column8_source level={source0}
x1 GND column8_source level={source1}
x2 GND column8_source level={source2}
x3 GND column8_source level={source3}
x4 GND column8_source level={source4}
x5 GND column8_source level={source5}
x6 GND column8_source level={source6}
x7 GND column8_source level={source7}
Vsdb sdb_held GND {source_bottom}
Rsdb sdb sdb_held 1k
.func drop(current) {current < 5e-9 ? slope_low * log10(current / 500e-12) : slope_low + slope_high * log10(current / 5e-9)}
.func weight(k) {1 + tilt * (k - 3.5)}
Bout OUT GND V = 0.5 * v(VDD) + 1.0
+ - (v(SEL0) / v(VDD)) * weight(0) * drop(i(Vs0))
+ - (v(SEL1) / v(VDD)) * weight(1) * drop(i(Vs1))
+ - (v(SEL2) / v(VDD)) * weight(2) * drop(i(Vs2))
+ - (v(SEL3) / v(VDD)) * weight(3) * drop(i(Vs3))
+ - (v(SEL4) / v(VDD)) * weight(4) * drop(i(Vs4))
+ - (v(SEL5) / v(VDD)) * weight(5) * drop(i(Vs5))
+ - (v(SEL6) / v(VDD)) * weight(6) * drop(i(Vs6))
+ - (v(SEL7) / v(VDD)) * weight(7) * drop(i(Vs7))
Rout OUT COL 1
.ends column8
