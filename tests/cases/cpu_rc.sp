* RC low pass driven by a pulse train, about a CPU second of transient
V1 in 0 pulse(0 1 0 1n 1n 5u 10u)
R1 in out 1k
C1 out 0 1n
.control
tran 1n 200u
meas tran vend find v(out) at=200u
shell sh cpu_self.sh
.endc
.end
