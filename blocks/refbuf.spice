* Reference buffer and logic clock
.subckt refbuf vdd vss refin ref clklogic

* square the reference
xsquare refn refin vdd vss sg13g2_inv_1 $ light load on the 50 ohm line
xdrive ref refn vdd vss sg13g2_inv_4 $ PFD and divider clocks with 50 um of wire
cwref ref vss 10f $ 50 um to the PFD

* halve for the logic clock
xhigh high vdd vss sg13g2_tiehi
xhalf half halfn ref halfn high vdd vss sg13g2_dfrbp_1
xclock clklogic half vdd vss sg13g2_buf_4 $ root of the logic clock tree
cwclock clklogic vss 40f $ 200 um to the clock tree

.ends refbuf
