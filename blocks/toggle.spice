* Divide-by-2 of the divider output
.subckt toggle vdd vss in out

* TSPC flip-flop with its inverted output fed back to D
xmp1 s1 q_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum-size TSPC, clocked at 660 MHz at most
xmp2 x in s1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum-size TSPC, clocked at 660 MHz at most
xmn1 x q_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum-size TSPC, clocked at 660 MHz at most
xmp3 y in vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum-size TSPC, clocked at 660 MHz at most
xmn2 y x s2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ minimum-size TSPC, clocked at 660 MHz at most
xmn3 s2 in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ minimum-size TSPC, clocked at 660 MHz at most
xmp4 q_b y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum-size TSPC, clocked at 660 MHz at most
xmn4 q_b in s3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ minimum-size TSPC, clocked at 660 MHz at most
xmn5 s3 y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ minimum-size TSPC, clocked at 660 MHz at most

* output inverter
xmp6 out q_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ minimum-size TSPC, clocked at 660 MHz at most
xmn6 out q_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum-size TSPC, clocked at 660 MHz at most

.ends toggle
