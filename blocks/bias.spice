* Ratio-metric bias and tap buffer
.subckt bias vdd vss en tap0 tap1 vctrl ibias_cp ibias_vco ibias_buf

* Tap ladder, units in the ratio 2:1:1:2
xrl1 vdd tophalf vss rppd w=1u l=18.3u b=3 $ 20 kohm unit, 10 uA down the ladder
xrl2 tophalf hi vss rppd w=1u l=18.3u b=3
xrl3 hi mid vss rppd w=1u l=18.3u b=3
xrl4 mid lo vss rppd w=1u l=18.3u b=3
xrl5 lo bothalf vss rppd w=1u l=18.3u b=3
xrl6 bothalf ladfoot vss rppd w=1u l=18.3u b=3
xmlad ladfoot en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ 0.5 mV drop at 10 uA

* Enable and tap decode
xinven enb en vdd vss sg13g2_inv_1
xinvt0 tap0b tap0 vdd vss sg13g2_inv_1
xinvt1 tap1b tap1 vdd vss sg13g2_inv_1
xnlo sellob en tap1b tap0 vdd vss sg13g2_nand3_1
xnmid selmidb en tap1 tap0b vdd vss sg13g2_nand3_1
xnhi selhib en tap1 tap0 vdd vss sg13g2_nand3_1
xnany anyb tap0b tap1b vdd vss sg13g2_nand2_1
xnon bufonb en anyb vdd vss sg13g2_nand2_1
xilo sello sellob vdd vss sg13g2_inv_1
ximid selmid selmidb vdd vss sg13g2_inv_1
xihi selhi selhib vdd vss sg13g2_inv_1
xion bufon bufonb vdd vss sg13g2_inv_1

* Reference, the mid tap forced across Rref
xrref xref vss vss rppd w=1u l=18.25u b=5 $ 30 kohm, Iref = vdd/(2 Rref) = 20 uA
xmref xref pg vdd vdd sg13_lv_pmos w=50u l=2u ng=5 $ 4 uA a finger, saturated down to 0.15 V
xcpg pg vdd cap_cmim w=12u l=12u $ 0.2 pF, dominant pole of the reference loop
* Reference amplifier, slow so that the pg gates set the dominant pole
xmrn1 rd xref rnt vss sg13_lv_nmos w=8u l=1u ng=2
xmrn2 pg mid rnt vss sg13_lv_nmos w=8u l=1u ng=2
xmrnt rnt nb vss vss sg13_lv_nmos w=1u l=8u ng=1 $ 2.5 uA tail
xmrp1 rd rd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmrp2 pg rd vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* NMOS bias line
xmnbp nb pg vdd vdd sg13_lv_pmos w=50u l=2u ng=5
xmnbd nb nb vss vss sg13_lv_nmos w=4u l=4u ng=1 $ as the consumers' diodes

* Start-up leg, idle once nb is up
xmsp start enb vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 $ under 1 uA
xmsn start nb vss vss sg13_lv_nmos w=2u l=1u ng=1
xmsi pg start vss vss sg13_lv_nmos w=1u l=1u ng=1 $ pulls the mirror gates down until nb rises

* Disable
xmoffp pg en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmoffn nb enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* Bias outputs, 20 uA each
xmocp ibias_cp pg vdd vdd sg13_lv_pmos w=50u l=2u ng=5 $ as xmref
xmovco ibias_vco pg vdd vdd sg13_lv_pmos w=50u l=2u ng=5
xmobuf ibias_buf pg vdd vdd sg13_lv_pmos w=50u l=2u ng=5

* Tap selector
xtlon tsel sello lo vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives only the buffer gates
xtlop tsel sellob lo vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtmon tsel selmid mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xtmop tsel selmidb mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xthon tsel selhi hi vss sg13_lv_nmos w=1u l=0.13u ng=1
xthop tsel selhib hi vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Tap buffer bias, off at tap code 00
xbgn bnb bufon nb vss sg13_lv_nmos w=1u l=0.13u ng=1
xbgp bnb bufonb nb vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbgoff bnb bufonb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xbpn bpg bufon pg vss sg13_lv_nmos w=1u l=0.13u ng=1
xbpp bpg bufonb pg vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbpoff bpg bufon vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Tap buffer, sensing vctrl so the output switch is inside the loop
xmtn1 tga vctrl tnt vss sg13_lv_nmos w=16u l=0.5u ng=4 $ weak inversion for a low Vgs at the top of vctrl
xmtn2 tgb tsel tnt vss sg13_lv_nmos w=16u l=0.5u ng=4
xmtnt tnt bnb vss vss sg13_lv_nmos w=2u l=4u ng=1 $ 10 uA tail
xmtpa tga tga vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ wide diode keeps the pair out of triode at the top of vctrl
xmtpb tgb tgb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmtpc tx tga vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmtpd tgm tgb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmtnm tgm tgm vss vss sg13_lv_nmos w=4u l=2u ng=1
xmtnc tx tgm vss vss sg13_lv_nmos w=4u l=2u ng=1
xmtp1 tha vctrl tpt vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ takes over below vctrl = 0.5 V
xmtp2 thb tsel tpt vdd sg13_lv_pmos w=32u l=0.5u ng=8
xmtpt tpt bpg vdd vdd sg13_lv_pmos w=40u l=4u ng=2 $ 8 uA tail
xmtna tha tha vss vss sg13_lv_nmos w=4u l=2u ng=1
xmtnb thb thb vss vss sg13_lv_nmos w=4u l=2u ng=1
xmtnd tx tha vss vss sg13_lv_nmos w=4u l=2u ng=1
xmtne thm thb vss vss sg13_lv_nmos w=4u l=2u ng=1
xmtph thm thm vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmtpe tx thm vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmtxoff tx bufon vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmtpo tout tx vdd vdd sg13_lv_pmos w=64u l=1u ng=8 $ as the pump's dummy-node buffer
xmtno tout bnb vss vss sg13_lv_nmos w=8u l=4u ng=2 $ 40 uA class A sink
xrzt tx zt vss rppd w=1u l=6u b=0
xcct zt tout cap_cmim w=45u l=45u

* Output switch onto vctrl
xtson vctrl bufon tout vss sg13_lv_nmos w=4u l=0.13u ng=1 $ inside the loop, so 1 kohm is harmless
xtsop vctrl bufonb tout vdd sg13_lv_pmos w=8u l=0.13u ng=2

* Wire loads
cwvctrl vctrl vss 20f $ 100 um to the filter
cwpg pg vss 40f $ 200 um to the bias outputs
cwtsel tsel vss 10f $ 50 um
.ends bias
