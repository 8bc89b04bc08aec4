* Behavioural stand-in for column8 whose output follows VLOAD
* COL sits 0.5 V under VLOAD behind 159.155 kOhm and ignores the light, so
* the supply reaches COL only through the bench's load gate filter. VDD
* feeds every photodiode and the source S of every pixel and dummy sinks its
* pocket current into 1 kOhm to ground.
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
Bout OUT GND V = v(VLOAD) - 0.5
Rout OUT COL 159.155k
.ends column8
