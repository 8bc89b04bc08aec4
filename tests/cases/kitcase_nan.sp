* Deck that prints a figure as nan
V1 a 0 1
R1 a 0 1k
.control
op
echo current = nan
.endc
.end
