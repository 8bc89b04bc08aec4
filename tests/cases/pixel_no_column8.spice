* A netlist that holds the column bias but no column8
.subckt column_bias GND IBIAS COL
XMREF IBIAS IBIAS GND GND sky130_fd_pr__nfet_01v8 w=10 l=2
XMOUT0 COL IBIAS GND GND sky130_fd_pr__nfet_01v8 w=10 l=2
.ends column_bias
