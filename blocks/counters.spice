* Program and swallow counters
.subckt counters vdd vss clk p0 p1 p2 p3 s0 s1 mc div

* reload on the last state of the program count
xl1 load_hi c3 c2 vdd vss sg13g2_nor2_1
xl2 load_lo c1 c0_b vdd vss sg13g2_nor2_1
xload load load_hi load_lo vdd vss sg13g2_and2_2

* borrows of the down count
xt2 t2 c0 c1 vdd vss sg13g2_nor2_1
xt3 t3 c0 c1 c2 vdd vss sg13g2_nor3_1
xd1 dec1 c1 c0_b vdd vss sg13g2_xor2_1
xd2 dec2 c2 t2 vdd vss sg13g2_xor2_1
xd3 dec3 c3 t3 vdd vss sg13g2_xor2_1

* program count next state
xm0 c0_d c0_b p0 load vdd vss sg13g2_mux2_1
xm1 c1_d dec1 p1 load vdd vss sg13g2_mux2_1
xm2 c2_d dec2 p2 load vdd vss sg13g2_mux2_1
xm3 c3_d dec3 p3 load vdd vss sg13g2_mux2_1

* swallow count next state, holding at zero
xe0 sdec0 w0 w1 vdd vss sg13g2_nor2b_1
xe1 sdec1 w1 w0 vdd vss sg13g2_and2_1
xm4 w0_d sdec0 s0 load vdd vss sg13g2_mux2_1
xm5 w1_d sdec1 s1 load vdd vss sg13g2_mux2_1

* modulus control, high while the swallow count is not zero
xmc mc w0 w1 vdd vss sg13g2_or2_1

* program bit 0
xmpc01 c0_s1 c0_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpc02 c0_x clk c0_s1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc01 c0_x c0_d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpc03 c0_y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc02 c0_y c0_x c0_s2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc03 c0_s2 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpc04 c0_b c0_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc04 c0_b clk c0_s3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc05 c0_s3 c0_y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xc0inv c0 c0_b vdd vss sg13g2_inv_1

* program bit 1
xmpc11 c1_s1 c1_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpc12 c1_x clk c1_s1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc11 c1_x c1_d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpc13 c1_y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc12 c1_y c1_x c1_s2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc13 c1_s2 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpc14 c1_b c1_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc14 c1_b clk c1_s3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc15 c1_s3 c1_y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xc1inv c1 c1_b vdd vss sg13g2_inv_1

* program bit 2
xmpc21 c2_s1 c2_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpc22 c2_x clk c2_s1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc21 c2_x c2_d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpc23 c2_y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc22 c2_y c2_x c2_s2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc23 c2_s2 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpc24 c2_b c2_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc24 c2_b clk c2_s3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc25 c2_s3 c2_y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xc2inv c2 c2_b vdd vss sg13g2_inv_1

* program bit 3
xmpc31 c3_s1 c3_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpc32 c3_x clk c3_s1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc31 c3_x c3_d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpc33 c3_y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc32 c3_y c3_x c3_s2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc33 c3_s2 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpc34 c3_b c3_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc34 c3_b clk c3_s3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnc35 c3_s3 c3_y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xc3inv c3 c3_b vdd vss sg13g2_inv_1

* swallow bit 0
xmpw01 w0_s1 w0_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpw02 w0_x clk w0_s1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnw01 w0_x w0_d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpw03 w0_y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnw02 w0_y w0_x w0_s2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnw03 w0_s2 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpw04 w0_b w0_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnw04 w0_b clk w0_s3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnw05 w0_s3 w0_y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xw0inv w0 w0_b vdd vss sg13g2_inv_1

* swallow bit 1
xmpw11 w1_s1 w1_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpw12 w1_x clk w1_s1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnw11 w1_x w1_d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpw13 w1_y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnw12 w1_y w1_x w1_s2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnw13 w1_s2 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpw14 w1_b w1_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnw14 w1_b clk w1_s3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmnw15 w1_s3 w1_y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xw1inv w1 w1_b vdd vss sg13g2_inv_1

* divider output register
xmpdv1 dv_s1 load vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpdv2 dv_x clk dv_s1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmndv1 dv_x load vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpdv3 dv_y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmndv2 dv_y dv_x dv_s2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmndv3 dv_s2 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmpdv4 dv_b dv_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmndv4 dv_b clk dv_s3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xmndv5 dv_s3 dv_y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ TSPC, clocked at 1.33 GHz at most
xdvinv dv dv_b vdd vss sg13g2_inv_1

* divider output buffer
xdivbuf div dv vdd vss sg13g2_buf_2

.ends counters
