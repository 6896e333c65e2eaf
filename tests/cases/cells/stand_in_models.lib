* stand-in for the combined device models, for resistor-only test cells
.lib tt
.endl tt
