* Scale factors that the kit's n-well to substrate diode card reads
* sky130_fd_pr__model__parasitic__diode_ps2nw reads these two parameters, which the kit's combined
* models do not define. They scale only its junction capacitance, never its current, so the
* leakage bench and its estimate do not depend on them; 1 is taken at every corner.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=1
