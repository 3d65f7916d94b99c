* corner multipliers of the kit's n-well junction, for the varactor wells of zt_tank
* The kit's RF n-well junction (sky130_fd_pr__model__parasitic__rf_diode_ps2nw) reads two
* multipliers that its ngspice corners set, but the combined library that the benches load has
* no n-well junction and no such parameters. Both stay at the kit's tt values at every corner.
* The kit's ss corner would give the wells 14% more capacitance and 14% less resistance
* (1.1178), its ff corner 14% less and 14% more (0.84794). The wells sit on VTUNE, off the tank,
* so their junction loads only the loop filter and neither corner moves the tank's Q.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=0.98286
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=0.98954

