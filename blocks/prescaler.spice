* 4/5 prescaler, ratioed latches
.subckt prescaler vdd vss clk mc out

* The three flip-flops sample on the falling clock edge and store the complement of D on x1, x2, x3.
* Next state: x1 = not x2, x2 = not (x3 and not x1), x3 = not (mc and x1).
* With mc low x3 stays high and x1, x2 form a twisted ring of four states; mc high adds a fifth.
* Every PMOS below pulls up only while clk is low. Those of the latch stages sit in well_master,
* the clocked output loads in well_slave, and each well has its own clocked bias pair.

* flip-flop 1, D = x2
xmp1a a1 x2 vdd well_master sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input pull-up, beats the clocked pull-down in hold only by ratio
xmn1a a1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ weak predischarge, so a starts high when D is low
xmp1b b1 a1 vdd well_master sg13_lv_pmos w=0.6u l=0.13u ng=1 $ narrow, so mn_b holds b below the NMOS threshold in hold
xmn1b b1 clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ clocked reset of b, twice the pull-up
xmp1q x1 clk vdd well_slave sg13_lv_pmos w=0.8u l=0.13u ng=1 $ clocked load of the output stage
xmn1q x1 b1 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2 $ output pull-down, 2.5x the load for a low level near 0.2 V

* flip-flop 2, D = x3 and not x1
xmp2a a2 x3 vdd well_master sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input pull-up, beats the clocked pull-down in hold only by ratio
xmp2c a2 nx1 vdd well_master sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input pull-up, beats the clocked pull-down in hold only by ratio
xmn2a a2 clk vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 $ weak predischarge, so a starts high when D is low
xmp2b b2 a2 vdd well_master sg13_lv_pmos w=0.6u l=0.13u ng=1 $ narrow, so mn_b holds b below the NMOS threshold in hold
xmn2b b2 clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ clocked reset of b, twice the pull-up
xmp2q x2 clk vdd well_slave sg13_lv_pmos w=0.8u l=0.13u ng=1 $ clocked load of the output stage
xmn2q x2 b2 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2 $ output pull-down, 2.5x the load for a low level near 0.2 V

* flip-flop 3, D = mc and x1
xmp3a a3 mc vdd well_master sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input pull-up, beats the clocked pull-down in hold only by ratio
xmp3c a3 x1 vdd well_master sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input pull-up, beats the clocked pull-down in hold only by ratio
xmn3a a3 clk vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 $ weak predischarge, so a starts high when D is low
xmp3b b3 a3 vdd well_master sg13_lv_pmos w=0.6u l=0.13u ng=1 $ narrow, so mn_b holds b below the NMOS threshold in hold
xmn3b b3 clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ clocked reset of b, twice the pull-up
xmp3q x3 clk vdd well_slave sg13_lv_pmos w=0.8u l=0.13u ng=1 $ clocked load of the output stage
xmn3q x3 b3 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2 $ output pull-down, 2.5x the load for a low level near 0.2 V

* inverse of x1 for flip-flop 2
xmpn1 nx1 x1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ small, to load x1 and x2 lightly
xmnn1 nx1 x1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ half the PMOS width

* output buffer from x2
xmpo1 o1 x2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ small, to load x1 and x2 lightly
xmno1 o1 x2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ half the PMOS width
xmpo2 out o1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ drives the counters clock, about 30 fF
xmno2 out o1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ drives the counters clock, about 30 fF

* clock inverse for the well switches
xmpck clkb clk vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ drives both well switches
xmnck clkb clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ drives both well switches

* master well bias
xrmup vdd wbm vss rppd w=1.0u l=4.0u $ about 1.2 kohm, sets vdd - 0.27 V with the lower resistor
xrmdn wbm vss vss rppd w=1.0u l=14u $ about 3.7 kohm
xmmsw wbm clkb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ returns the well to vdd while clk is high
xcmk clk wbm cap_cmim w=2.4u l=2.4u $ kicks the well by about 0.25 V at each clock edge
vamm wbm well_master 0 $ ammeter for the well current, between the bias network and the PMOS bodies
cmwell well_master vss 10f $ estimate of the n-well junction to substrate

* slave well bias
xrsup vdd wbs vss rppd w=1.0u l=4.0u $ about 1.2 kohm, sets vdd - 0.27 V with the lower resistor
xrsdn wbs vss vss rppd w=1.0u l=14u $ about 3.7 kohm
xmssw wbs clkb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ returns the well to vdd while clk is high
xcsk clk wbs cap_cmim w=2.0u l=2.0u $ kicks the well by about 0.25 V at each clock edge
vams wbs well_slave 0 $ ammeter for the well current, between the bias network and the PMOS bodies
cswell well_slave vss 6f $ estimate of the n-well junction to substrate

* wire loads
cwclk clk vss 8f $ clock spine to the three flip-flops, 40 um
cwclkb clkb vss 4f $ 20 um to the two well switches
cwmc mc vss 4f $ 20 um from the counters
cwout out vss 4f $ 20 um to the counters clock

.ends prescaler
