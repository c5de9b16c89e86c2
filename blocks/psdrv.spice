* Prescaler clock driver
.subckt psdrv vdd vss in out

* ac coupling from the tank
xcc in gate cap_cmim w=6.5u l=6.5u $ about 60 fF, ten times the gate load

* self-biased gain stage
xmp1 mid gate vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=4 $ gain above 2 at 5.3 GHz in the slow corner
xmn1 mid gate vss vss sg13_lv_nmos w=4.0u l=0.13u ng=2 $ gain above 2 at 5.3 GHz in the slow corner
xrfb mid gate vss rppd w=0.5u l=38u $ about 20 kohm, bias time constant 1.2 ns

* full-swing driver for the prescaler clock
xmp2 out mid vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=4 $ full swing into the prescaler clock, about 25 fF
xmn2 out mid vss vss sg13_lv_nmos w=4.0u l=0.13u ng=2 $ full swing into the prescaler clock, about 25 fF

.ends psdrv
