* Prescaler clock driver
.subckt psdrv vdd vss in out

* ac coupling from the tank
xcc in gate cap_cmim w=6.5u l=6.5u $ about 60 fF, ten times the gate load

* self-biased gain stage
xmp1 mid gate vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=4 $ gain above 2 at 5.3 GHz in the slow corner
xmn1 mid gate vss vss sg13_lv_nmos w=4.0u l=0.13u ng=2 $ gain above 2 at 5.3 GHz in the slow corner
xrfb mid gate vss rppd w=0.5u l=38u $ about 20 kohm, bias time constant 1.2 ns

* two stages to square the edges, since the latches evaluate only while clk is low
xmp2 sharp mid vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=3 $ lighter than the driver, so mid keeps its gain
xmn2 sharp mid vss vss sg13_lv_nmos w=3.0u l=0.13u ng=2 $ lighter than the driver, so mid keeps its gain
xmp3 out sharp vdd vdd sg13_lv_pmos w=12.0u l=0.13u ng=6 $ full swing into the prescaler clock, about 40 fF
xmn3 out sharp vss vss sg13_lv_nmos w=6.0u l=0.13u ng=3 $ full swing into the prescaler clock, about 40 fF

.ends psdrv
