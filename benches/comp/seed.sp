* BORET comp bench: offset trim at zero input and threshold sweeps for one netlist
.include setup.spice
.include core.sp
