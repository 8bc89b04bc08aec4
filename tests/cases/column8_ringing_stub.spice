* Behavioural stand-in for column8 whose time step is held down
* The settle stand-in with a 100 MHz source on its own RC, so every
* transient needs thousands of time points a microsecond.
.include column8_settle_stub.spice

Vring ring_source 0 sin(0 1 100meg)
Rring ring_source ring 1k
Cring ring 0 1p
