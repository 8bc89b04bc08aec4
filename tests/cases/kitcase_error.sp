* Deck that calls a subcircuit nobody defines
V1 a 0 1
X1 a 0 hipla_no_such_cell
.control
op
print v(a)
.endc
.end
