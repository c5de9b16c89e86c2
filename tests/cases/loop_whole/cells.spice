* cells of a recorded whole-loop run
.subckt pll vdd vss
.ends pll
