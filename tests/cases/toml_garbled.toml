# A value that is neither quoted nor a number
kit = "sky130"
unit = mV/dec
