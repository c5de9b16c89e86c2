* Program and swallow counters
.subckt counters vdd vss clk p0 p1 p2 p3 s0 s1 mc div

* local clock
* The registers run from a buffered copy of clk. Loaded directly by all seven, the prescaler output
* rose slowly and stayed high for only about 210 ps at the slow corner, too short for the register outputs to settle.
xckbuf ck clk vdd vss sg13g2_buf_4 $ sharp edges into about 30 fF of clock gates and wire

* code complements
xpi0 p0_b p0 vdd vss sg13g2_inv_1
xpi1 p1_b p1 vdd vss sg13g2_inv_1
xpi2 p2_b p2 vdd vss sg13g2_inv_1
xpi3 p3_b p3 vdd vss sg13g2_inv_1
xsi0 s0_b s0 vdd vss sg13g2_inv_1
xsi1 s1_b s1 vdd vss sg13g2_inv_1

* reload on count 1
xl1 load_hi c3 c2 vdd vss sg13g2_nor2_1
xl2 load_lo c1 c0_b vdd vss sg13g2_nor2_1
xlp load_b load_hi load_lo vdd vss sg13g2_nand2_2 $ double drive for the four program gates
xls load_sb load_hi load_lo vdd vss sg13g2_nand2_1
xload load load_sb vdd vss sg13g2_inv_1

* borrows of the down count
* They come from the register outputs through NANDs. Through the output inverters and a three-input NOR,
* the borrow into bit 3 arrived after the clock edge on the step from 8 to 7 at the slow corner.
xt2 t2_b c0_b c1_b vdd vss sg13g2_nand2_1
xt3 t3_b c0_b c1_b c2_b vdd vss sg13g2_nand3_1

* decremented count, inverted
xd1 dec1_b c1 c0 vdd vss sg13g2_xor2_1
xd2 dec2_b c2 t2_b vdd vss sg13g2_xor2_1
xd3 dec3_b c3 t3_b vdd vss sg13g2_xor2_1

* program count next state
* One OR-AND-invert gate a bit replaces the reload multiplexer, which holds because the decremented
* count is zero on count 1.
xn0 c0_d load_b p0_b c0 vdd vss sg13g2_o21ai_1
xn1 c1_d load_b p1_b dec1_b vdd vss sg13g2_o21ai_1
xn2 c2_d load_b p2_b dec2_b vdd vss sg13g2_o21ai_1
xn3 c3_d load_b p3_b dec3_b vdd vss sg13g2_o21ai_1

* swallow count next state, holding at zero
* The swallow count is zero on count 1 once it runs, so the same gate serves. From another start
* state it reloads one wrong code and is right from the next reload.
xe0 sdec0_b w0 w1 vdd vss sg13g2_nand2b_1
xe1 sdec1_b w1 w0 vdd vss sg13g2_nand2_1
xn4 w0_d load_sb s0_b sdec0_b vdd vss sg13g2_o21ai_1
xn5 w1_d load_sb s1_b sdec1_b vdd vss sg13g2_o21ai_1

* modulus control, high while the swallow count is not zero
xmc mc w0_b w1_b vdd vss sg13g2_nand2_1

* program bit 0
xmpc01 c0_s1 c0_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input stack, twice the NMOS for the series pair
xmpc02 c0_x ck c0_s1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input stack, twice the NMOS for the series pair
xmnc01 c0_x c0_d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small, x falls within the long low phase
xmpc03 c0_y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharge within the long low phase
xmnc02 c0_y c0_x c0_s2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ evaluates y within the short high phase
xmnc03 c0_s2 ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ evaluates y within the short high phase
xmpc04 c0_b c0_y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ unclocked, so it can be wide for the gate load
xmnc04 c0_b ck c0_s3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ clocked, kept small for the clock load
xmnc05 c0_s3 c0_y vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ unclocked, so it can be wide for the gate load
xc0inv c0 c0_b vdd vss sg13g2_inv_1

* program bit 1
xmpc11 c1_s1 c1_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input stack, twice the NMOS for the series pair
xmpc12 c1_x ck c1_s1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input stack, twice the NMOS for the series pair
xmnc11 c1_x c1_d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small, x falls within the long low phase
xmpc13 c1_y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharge within the long low phase
xmnc12 c1_y c1_x c1_s2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ evaluates y within the short high phase
xmnc13 c1_s2 ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ evaluates y within the short high phase
xmpc14 c1_b c1_y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ unclocked, so it can be wide for the gate load
xmnc14 c1_b ck c1_s3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ clocked, kept small for the clock load
xmnc15 c1_s3 c1_y vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ unclocked, so it can be wide for the gate load
xc1inv c1 c1_b vdd vss sg13g2_inv_1

* program bit 2
xmpc21 c2_s1 c2_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input stack, twice the NMOS for the series pair
xmpc22 c2_x ck c2_s1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input stack, twice the NMOS for the series pair
xmnc21 c2_x c2_d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small, x falls within the long low phase
xmpc23 c2_y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharge within the long low phase
xmnc22 c2_y c2_x c2_s2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ evaluates y within the short high phase
xmnc23 c2_s2 ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ evaluates y within the short high phase
xmpc24 c2_b c2_y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ unclocked, so it can be wide for the gate load
xmnc24 c2_b ck c2_s3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ clocked, kept small for the clock load
xmnc25 c2_s3 c2_y vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ unclocked, so it can be wide for the gate load
xc2inv c2 c2_b vdd vss sg13g2_inv_1

* program bit 3
xmpc31 c3_s1 c3_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input stack, twice the NMOS for the series pair
xmpc32 c3_x ck c3_s1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input stack, twice the NMOS for the series pair
xmnc31 c3_x c3_d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small, x falls within the long low phase
xmpc33 c3_y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharge within the long low phase
xmnc32 c3_y c3_x c3_s2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ evaluates y within the short high phase
xmnc33 c3_s2 ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ evaluates y within the short high phase
xmpc34 c3_b c3_y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ unclocked, so it can be wide for the gate load
xmnc34 c3_b ck c3_s3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ clocked, kept small for the clock load
xmnc35 c3_s3 c3_y vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ unclocked, so it can be wide for the gate load
xc3inv c3 c3_b vdd vss sg13g2_inv_1

* swallow bit 0
xmpw01 w0_s1 w0_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input stack, twice the NMOS for the series pair
xmpw02 w0_x ck w0_s1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input stack, twice the NMOS for the series pair
xmnw01 w0_x w0_d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small, x falls within the long low phase
xmpw03 w0_y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharge within the long low phase
xmnw02 w0_y w0_x w0_s2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ evaluates y within the short high phase
xmnw03 w0_s2 ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ evaluates y within the short high phase
xmpw04 w0_b w0_y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ unclocked, so it can be wide for the gate load
xmnw04 w0_b ck w0_s3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ clocked, kept small for the clock load
xmnw05 w0_s3 w0_y vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ unclocked, so it can be wide for the gate load
xw0inv w0 w0_b vdd vss sg13g2_inv_1

* swallow bit 1
xmpw11 w1_s1 w1_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input stack, twice the NMOS for the series pair
xmpw12 w1_x ck w1_s1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input stack, twice the NMOS for the series pair
xmnw11 w1_x w1_d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small, x falls within the long low phase
xmpw13 w1_y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharge within the long low phase
xmnw12 w1_y w1_x w1_s2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ evaluates y within the short high phase
xmnw13 w1_s2 ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ evaluates y within the short high phase
xmpw14 w1_b w1_y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ unclocked, so it can be wide for the gate load
xmnw14 w1_b ck w1_s3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ clocked, kept small for the clock load
xmnw15 w1_s3 w1_y vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ unclocked, so it can be wide for the gate load
xw1inv w1 w1_b vdd vss sg13g2_inv_1

* divider output register
xmpdv1 dv_s1 load vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input stack, twice the NMOS for the series pair
xmpdv2 dv_x ck dv_s1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ input stack, twice the NMOS for the series pair
xmndv1 dv_x load vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small, x falls within the long low phase
xmpdv3 dv_y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharge within the long low phase
xmndv2 dv_y dv_x dv_s2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ evaluates y within the short high phase
xmndv3 dv_s2 ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ evaluates y within the short high phase
xmpdv4 dv_b dv_y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ unclocked, so it can be wide for the gate load
xmndv4 dv_b ck dv_s3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ clocked, kept small for the clock load
xmndv5 dv_s3 dv_y vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ unclocked, so it can be wide for the gate load
xdvinv dv dv_b vdd vss sg13g2_inv_1

* divider output buffer
xdivbuf div dv vdd vss sg13g2_buf_2 $ PFD and toggle inputs with wire, about 15 fF

* wire loads
cwck ck vss 8f $ local clock spine along the seven registers, 40 um
cwloadb load_b vss 4f $ 20 um to the four program next-state gates
cwloadsb load_sb vss 2f $ 10 um to the swallow next-state gates and the output register
cwc0 c0_b vss 2f $ 10 um to the borrow gates
cwc1 c1_b vss 2f $ 10 um to the borrow gates
cwc2 c2_b vss 1f $ 5 um to the borrow gate
cwmc mc vss 2f $ 10 um inside the block to its pin

.ends counters
