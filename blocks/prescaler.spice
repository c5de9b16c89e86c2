* 4/5 prescaler, ratioed latches
.subckt prescaler vdd vss clk clkb mc out

* The three flip-flops sample on the falling clock edge and store the complement of D on x1, x2, x3.
* Next state: x1 = not x2, x2 = not (x3 and not x1), x3 = not (mc and x1).
* With mc low x3 stays high and x1, x2 form a twisted ring of four states; mc high adds a fifth.
* Every PMOS of the flip-flops pulls up only while clk is low. Those of the latch stages and of the x1
* inverter sit in well_master, the clocked output loads in well_slave, and each well has its own
* clocked bias pair.
* clkb is the complement of clk from its own driver on the other tank node, so the well
* switches turn with the clock edge and not an inverter delay after it.

* flip-flop 1, D = x2
xmp1a a1 x2 vdd well_master sg13_lv_pmos w=1.2u l=0.13u ng=1 $ input pull-up, beats the clocked pull-down in hold only by ratio
xmn1a a1 clk vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ weak predischarge, so a starts high when D is low
xmp1b b1 a1 vdd well_master sg13_lv_pmos w=0.9u l=0.13u ng=1 $ narrow, so mn_b holds b below the NMOS threshold in hold
xmn1b b1 clk vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 $ clocked reset of b, twice the pull-up
xmp1q x1 clk vdd well_slave sg13_lv_pmos w=2.4u l=0.13u ng=2 $ clocked load, wide so x rises within the low phase at slow
xmn1q x1 b1 vss vss sg13_lv_nmos w=3.0u l=0.13u ng=2 $ output pull-down, 1.25x the load

* flip-flop 2, D = x3 and not x1
xmp2a a2 x3 vdd well_master sg13_lv_pmos w=1.2u l=0.13u ng=1 $ input pull-up, beats the clocked pull-down in hold only by ratio
xmp2c a2 nx1 vdd well_master sg13_lv_pmos w=1.2u l=0.13u ng=1 $ input pull-up, beats the clocked pull-down in hold only by ratio
xmn2a a2 clk vss vss sg13_lv_nmos w=1.05u l=0.13u ng=1 $ weak predischarge, so a starts high when D is low
xmp2b b2 a2 vdd well_master sg13_lv_pmos w=0.9u l=0.13u ng=1 $ narrow, so mn_b holds b below the NMOS threshold in hold
xmn2b b2 clk vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 $ clocked reset of b, twice the pull-up
xmp2q x2 clk vdd well_slave sg13_lv_pmos w=2.4u l=0.13u ng=2 $ clocked load, wide so x rises within the low phase at slow
xmn2q x2 b2 vss vss sg13_lv_nmos w=3.0u l=0.13u ng=2 $ output pull-down, 1.25x the load

* flip-flop 3, D = mc and x1
xmp3a a3 mc vdd well_master sg13_lv_pmos w=1.2u l=0.13u ng=1 $ input pull-up, beats the clocked pull-down in hold only by ratio
xmp3d a3 mc_late vdd well_master sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as mp3a, on the late copy of mc
xmp3c a3 x1 vdd well_master sg13_lv_pmos w=1.2u l=0.13u ng=1 $ input pull-up, beats the clocked pull-down in hold only by ratio
xmn3a a3 clk vss vss sg13_lv_nmos w=1.05u l=0.13u ng=1 $ weak predischarge, so a starts high when D is low
xmp3b b3 a3 vdd well_master sg13_lv_pmos w=0.9u l=0.13u ng=1 $ narrow, so mn_b holds b below the NMOS threshold in hold
xmn3b b3 clk vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 $ clocked reset of b, twice the pull-up
xmp3q x3 clk vdd well_slave sg13_lv_pmos w=2.4u l=0.13u ng=2 $ clocked load, wide so x rises within the low phase at slow
xmn3q x3 b3 vss vss sg13_lv_nmos w=3.0u l=0.13u ng=2 $ output pull-down, 1.25x the load

* inverse of x1 for flip-flop 2
xmpn1 nx1 x1 vdd well_master sg13_lv_pmos w=1.2u l=0.13u ng=1 $ small, to load x1 lightly; in the master well beside mp2c, so nx1 stays short
xmnn1 nx1 x1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ half the PMOS width

* output buffer from x2
xmpo1 o1 x2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, to load x2 lightly and to set the mc path delay
xmno1 o1 x2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ half the PMOS width
xmpo2 out o1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ drives the counters clock, about 30 fF
xmno2 out o1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ drives the counters clock, about 30 fF

* late copy of mc for flip-flop 3
* At the fast corner the counters raise mc about one input period after the output edge, close to
* the falling clock edge that decides the modulus. The pull-up mp3d, gated by this copy, holds a3 up
* for two inverter delays more, so a rising mc counts only after that edge; a falling mc acts
* through mp3a at once, which keeps the setup at the slow corner.
xmpd1 mc_inv mc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmnd1 mc_inv mc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ with mpd2, delays the rise of mc_late by about 60 ps at fast and 120 ps at slow
xmpd2 mc_late mc_inv vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ with mnd1; at 0.6 um, with mnd1 at 0.3 um, the delay was 180 ps at slow
xmnd2 mc_late mc_inv vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* master well bias
xmmtop topm vss vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=4 $ always on; weaker at slow, so the bias deepens there and eases at fast
xrmup topm well_master vss rppd w=1.0u l=2.72u $ with the PMOS above, sets vdd - 0.29 V at typical; longer than the slave's for the nx1 PMOS and mp3d in this well
xrmdn well_master footm vss rppd w=1.0u l=10u $ about 2.8 kohm
xmmft footm clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 $ foot switch, on only while clk is low; a wider one kicks the well in hold
xmmsw well_master clkb vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=4 $ returns the well to vdd while clk is high
xcmk clk well_master cap_cmim w=2.8u l=2.8u $ moves the well with the clock edge, before the switches settle it

* slave well bias
xmstop tops vss vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=4 $ always on; weaker at slow, so the bias deepens there and eases at fast
xrsup tops well_slave vss rppd w=1.0u l=2.4u $ with the PMOS above, sets vdd - 0.29 V at typical; 2.4 um keeps the peak below 350 mV at ff with high passives
xrsdn well_slave foots vss rppd w=1.0u l=10u $ about 2.8 kohm
xmsft foots clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 $ foot switch, on only while clk is low; a wider one kicks the well in hold
xmssw well_slave clkb vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=4 $ returns the well to vdd while clk is high
xcsk clk well_slave cap_cmim w=2.0u l=2.0u $ smaller than the master's, since the slave well carries less capacitance

.ends prescaler
