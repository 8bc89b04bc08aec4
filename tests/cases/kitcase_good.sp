* Deck that prints its current
V1 a 0 1
R1 a 0 1k
.control
op
let current = -i(V1)
print current
.endc
.end
