* Tristate phase-frequency detector
.subckt pfd vdd vss ref div loopen up upb dn dnb lockwin

xhigh high vdd vss sg13g2_tiehi

* detector flip-flops
xupflop qup qupn ref high resetn vdd vss sg13g2_dfrbp_1
xdnflop qdn qdnn div high resetn vdd vss sg13g2_dfrbp_1

* reset when both are set
xboth bothn qup qdn vdd vss sg13g2_nand2_1
xhold1 hold bothn vdd vss sg13g2_dlygate4sd2_1 $ with xhold, sets the overlap pulse
xhold resetn hold vdd vss sg13g2_dlygate4sd1_1

* gate with loopen and the reset
* The outputs end on the delayed reset itself, not on the slower reset-to-Q path of the kit
* flip-flops, so the delay line alone sets the overlap.
xupgate upgate qup loopen resetn vdd vss sg13g2_nand3_1
xdngate dngate qdn loopen resetn vdd vss sg13g2_nand3_1

* complementary up drivers
* A pass gate in the true path stands in for the extra inverter of the complement, so up and
* upb cross together.
xuppassn uppass vdd upgate vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ as inv_1, delay of one stage
xuppassp uppass vss upgate vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xup up uppass vdd vss sg13g2_inv_4 $ 54 um of pump PMOS gates
xupmid upmid upgate vdd vss sg13g2_inv_1
xupb upb upmid vdd vss sg13g2_inv_4

* complementary down drivers
xdnpassn dnpass vdd dngate vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xdnpassp dnpass vss dngate vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xdn dn dnpass vdd vss sg13g2_inv_4 $ as up, for equal delay
xdnmid dnmid dngate vdd vss sg13g2_inv_1
xdnb dnb dnmid vdd vss sg13g2_inv_4

* wire to the charge pump
cwup up vss 6f $ 30 um
cwupb upb vss 6f $ 30 um
cwdn dn vss 6f $ 30 um
cwdnb dnb vss 6f $ 30 um

* lock window
* The arm flip-flop holds the first edge of either pulse, so a short locked pulse still clocks
* the sampler about 1 ns later.
xanyn anyn qup qdn resetn vdd vss sg13g2_o21ai_1
xany any anyn vdd vss sg13g2_inv_1
xarm armed armedn any high armresetn vdd vss sg13g2_dfrbp_1
xlate1 late1 armed vdd vss sg13g2_dlygate4sd3_1 $ three cells, 1.0 ns from the first edge
xlate2 late2 late1 vdd vss sg13g2_dlygate4sd3_1
xlate late late2 vdd vss sg13g2_dlygate4sd1_1
xrearm armresetn late vdd vss sg13g2_inv_1
xsample lockwin lockwinn late any high vdd vss sg13g2_dfrbp_1
cwlockwin lockwin vss 20f $ 100 um to the logic

.ends pfd
