* Current-starved ring oscillator: the level above its two leaf cells
* ring_bias sets the stages' current from vctrl and the floor; ring holds the stages, bank
* and tap. Only the two leaf cells are listed in the sign-off's library, so that a drawn
* ring's extraction takes the place of its schematic; the benches include this level.
.subckt vco vctrl band0 band1 band2 band3 band4 ibias enable preset clk vdd vss
xring_bias vctrl ibias enable preset pff nff pb nb en_b vdd vss ring_bias
xring pff nff pb nb en_b band0 band1 band2 band3 band4 clk vdd vss ring
.ends vco
