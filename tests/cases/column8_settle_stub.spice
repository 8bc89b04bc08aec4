* Behavioural stand-in for column8 with a known settling time
* A selected pixel pulls COL to its own level, 1.2 V at 500 pA less 0.1 V a
* decade, through settle_g0 * (I / 500 pA) ^ settle_power. With the bench's
* 10 pF, COL settles from one pixel to the other with tau = 10 pF over the new
* pixel's conductance. The select voltage over VDD scales the conductance.
* VDD feeds every photodiode, VLOAD is left unloaded and the source S of
* every pixel and dummy sinks its pocket current into 1 kOhm to ground.
.subckt column8_source GND
Rsource s GND 1k
.ends column8_source

.subckt column8 VDD GND VLOAD IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 COL
Rbias IBIAS GND 100k
Vs0 VDD pd0 0
Vs1 VDD pd1 0
Vs2 VDD pd2 0
Vs3 VDD pd3 0
Vs4 VDD pd4 0
Vs5 VDD pd5 0
Vs6 VDD pd6 0
Vs7 VDD pd7 0
Vsdt sdt_held GND 0
Rsdt sdt sdt_held 1k
x0 GND column8_source
x1 GND column8_source
x2 GND column8_source
x3 GND column8_source
x4 GND column8_source
x5 GND column8_source
x6 GND column8_source
x7 GND column8_source
Vsdb sdb_held GND 0
Rsdb sdb sdb_held 1k
.func level(current) {1.2 - 0.1 * log10(max(current, 1e-15) / 500e-12)}
.func pull(current) {settle_g0 * pow(max(current, 1e-15) / 500e-12, settle_power)}
Bpixel0 COL GND I = (v(SEL0) / v(VDD)) * pull(i(Vs0)) * (v(COL) - level(i(Vs0)))
Bpixel1 COL GND I = (v(SEL1) / v(VDD)) * pull(i(Vs1)) * (v(COL) - level(i(Vs1)))
Bpixel2 COL GND I = (v(SEL2) / v(VDD)) * pull(i(Vs2)) * (v(COL) - level(i(Vs2)))
Bpixel3 COL GND I = (v(SEL3) / v(VDD)) * pull(i(Vs3)) * (v(COL) - level(i(Vs3)))
Bpixel4 COL GND I = (v(SEL4) / v(VDD)) * pull(i(Vs4)) * (v(COL) - level(i(Vs4)))
Bpixel5 COL GND I = (v(SEL5) / v(VDD)) * pull(i(Vs5)) * (v(COL) - level(i(Vs5)))
Bpixel6 COL GND I = (v(SEL6) / v(VDD)) * pull(i(Vs6)) * (v(COL) - level(i(Vs6)))
Bpixel7 COL GND I = (v(SEL7) / v(VDD)) * pull(i(Vs7)) * (v(COL) - level(i(Vs7)))
.ends column8
