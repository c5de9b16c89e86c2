* Current-steering charge pump
.subckt chargepump vdd vss up upb dn dnb vctrl ibias c0 c1 c2 c3

* Input diode, self-cascoded so copies match down to 0.3 V
xmdc ibias ibias ndm vss sg13_lv_nmos w=20u l=1u ng=4 $ wide, holds ndm near 0.25 V
xmd ndm ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 $ long, ibias near 0.57 V at 20 uA

* PMOS reference line, 20 uA
* The upper devices are 1 um long because at 0.5 um the copy ran 1.8 % above Iref at the fast
* corner, its drain sitting 0.3 V above the diode's.
xmcc pb ibias ncm vss sg13_lv_nmos w=20u l=1u ng=4
xmc ncm ibias vss vss sg13_lv_nmos w=4u l=4u ng=1
xmpb pbs pb vdd vdd sg13_lv_pmos w=100u l=4u ng=5 $ 4 uA a finger, long for a flat copy
xmpbc pb pc pbs vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ wide, little headroom in weak inversion

* Cascode gate, leaving 0.18 to 0.28 V on the reference line's mirrors
xmpcn pc ibias vss vss sg13_lv_nmos w=1u l=8u ng=1 $ 2.5 uA
xmpcd pc pc vdd vdd sg13_lv_pmos w=1u l=2u ng=1 $ narrow, so its Vsg exceeds the cascodes' by that much

* Code complements
xinvc0 c0b c0 vdd vss sg13g2_inv_1
xinvc1 c1b c1 vdd vss sg13g2_inv_1
xinvc2 c2b c2 vdd vss sg13g2_inv_1
xinvc3 c3b c3 vdd vss sg13g2_inv_1

* Switch drivers
* Each inverter is skewed so that a steering pair makes before it breaks. Driven straight from
* the detector, both switches of a pair were half off at the mid-supply crossing, the source
* node under them fell 120 mV and vctrl took 12 mV kicks at every edge.
xdgdnp gdn dnb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ fast rise
xdgdnn gdn dnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ slow fall
xdgdbp gdnb dn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xdgdbn gdnb dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdgupp gupb up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ slow rise
xdgupn gupb up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ fast fall
xdgubp gup upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdgubn gup upb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* DN legs
xmdnbase ndnbase vgn vss vss sg13_lv_nmos w=48u l=1u ng=12 $ 4u/1u finger, 10 uA, saturated above 0.16 V (0.2 V at slow)
xsdnbaseo vctrl gdn ndnbase vss sg13_lv_nmos w=12u l=0.13u ng=12 $ 1u a finger in every leg and in the replica, so drains match at any code
xsdnbased dummy gdnb ndnbase vss sg13_lv_nmos w=12u l=0.13u ng=12
xtgn0n gn0 c0 vgn vss sg13_lv_nmos w=1u l=0.13u ng=1
xtgn0p gn0 c0b vgn vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffn0 gn0 c0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmdn0 ndn0 gn0 vss vss sg13_lv_nmos w=4u l=1u ng=1 $ 1 x 10 uA
xsdn0o vctrl gdn ndn0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsdn0d dummy gdnb ndn0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xtgn1n gn1 c1 vgn vss sg13_lv_nmos w=1u l=0.13u ng=1
xtgn1p gn1 c1b vgn vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffn1 gn1 c1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmdn1 ndn1 gn1 vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 2 x 10 uA
xsdn1o vctrl gdn ndn1 vss sg13_lv_nmos w=2u l=0.13u ng=2
xsdn1d dummy gdnb ndn1 vss sg13_lv_nmos w=2u l=0.13u ng=2
xtgn2n gn2 c2 vgn vss sg13_lv_nmos w=1u l=0.13u ng=1
xtgn2p gn2 c2b vgn vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffn2 gn2 c2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmdn2 ndn2 gn2 vss vss sg13_lv_nmos w=16u l=1u ng=4 $ 4 x 10 uA
xsdn2o vctrl gdn ndn2 vss sg13_lv_nmos w=4u l=0.13u ng=4
xsdn2d dummy gdnb ndn2 vss sg13_lv_nmos w=4u l=0.13u ng=4
xtgn3n gn3 c3 vgn vss sg13_lv_nmos w=1u l=0.13u ng=1
xtgn3p gn3 c3b vgn vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffn3 gn3 c3b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmdn3 ndn3 gn3 vss vss sg13_lv_nmos w=32u l=1u ng=8 $ 8 x 10 uA
xsdn3o vctrl gdn ndn3 vss sg13_lv_nmos w=8u l=0.13u ng=8
xsdn3d dummy gdnb ndn3 vss sg13_lv_nmos w=8u l=0.13u ng=8

* UP legs
xmupbase nupbase vgp vdd vdd sg13_lv_pmos w=144u l=1u ng=12 $ 12u/1u finger, 10 uA, saturated above 0.16 V (0.2 V at slow)
xsupbaseo vctrl gupb nupbase vdd sg13_lv_pmos w=12u l=0.13u ng=12 $ 1u a finger, as the UP replica, so UP and DN switches move equal gate charge
xsupbased dummy gup nupbase vdd sg13_lv_pmos w=12u l=0.13u ng=12
xtgp0n gp0 c0 vgp vss sg13_lv_nmos w=1u l=0.13u ng=1
xtgp0p gp0 c0b vgp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffp0 gp0 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmup0 nup0 gp0 vdd vdd sg13_lv_pmos w=12u l=1u ng=1 $ 1 x 10 uA
xsup0o vctrl gupb nup0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsup0d dummy gup nup0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtgp1n gp1 c1 vgp vss sg13_lv_nmos w=1u l=0.13u ng=1
xtgp1p gp1 c1b vgp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffp1 gp1 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmup1 nup1 gp1 vdd vdd sg13_lv_pmos w=24u l=1u ng=2 $ 2 x 10 uA
xsup1o vctrl gupb nup1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
xsup1d dummy gup nup1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
xtgp2n gp2 c2 vgp vss sg13_lv_nmos w=1u l=0.13u ng=1
xtgp2p gp2 c2b vgp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffp2 gp2 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmup2 nup2 gp2 vdd vdd sg13_lv_pmos w=48u l=1u ng=4 $ 4 x 10 uA
xsup2o vctrl gupb nup2 vdd sg13_lv_pmos w=4u l=0.13u ng=4
xsup2d dummy gup nup2 vdd sg13_lv_pmos w=4u l=0.13u ng=4
xtgp3n gp3 c3 vgp vss sg13_lv_nmos w=1u l=0.13u ng=1
xtgp3p gp3 c3b vgp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffp3 gp3 c3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmup3 nup3 gp3 vdd vdd sg13_lv_pmos w=96u l=1u ng=8 $ 8 x 10 uA
xsup3o vctrl gupb nup3 vdd sg13_lv_pmos w=8u l=0.13u ng=8
xsup3d dummy gup nup3 vdd sg13_lv_pmos w=8u l=0.13u ng=8

* DN replica, held at vctrl while it carries 20 uA of the PMOS reference
* The cascode holds the copy at the diode's drain voltage. A plain copy with its drain on vctrl
* lost 3 % of its current from vctrl = 0.25 V to vdd - 0.25 V.
xmpr rs pb vdd vdd sg13_lv_pmos w=100u l=4u ng=5 $ as the pb diode
xmprc r pc rs vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ as xmpbc, in triode near the top of vctrl
xsrn r vdd nr vss sg13_lv_nmos w=2u l=0.13u ng=2 $ as a leg's steering switch
xmrn nr vgn vss vss sg13_lv_nmos w=8u l=1u ng=2 $ two DN fingers

* DN loop amplifier
xman1 aga r ant vss sg13_lv_nmos w=16u l=0.5u ng=4 $ weak inversion for a low Vgs at the top of vctrl
xman2 agb vctrl ant vss sg13_lv_nmos w=16u l=0.5u ng=4
xmant ant ibias vss vss sg13_lv_nmos w=1u l=8u ng=1 $ 2.5 uA tail, slow on purpose
xmapa aga aga vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ wide diode keeps the pair out of triode at the top of vctrl
xmapb agb agb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmapc vgn aga vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmapd agm agb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmanm agm agm vss vss sg13_lv_nmos w=4u l=2u ng=1
xmanc vgn agm vss vss sg13_lv_nmos w=4u l=2u ng=1
xmap1 aha r apt vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ takes over below vctrl = 0.5 V
xmap2 ahb vctrl apt vdd sg13_lv_pmos w=32u l=0.5u ng=8
xmapt apt pb vdd vdd sg13_lv_pmos w=10u l=4u ng=1 $ 2 uA tail
xmana aha aha vss vss sg13_lv_nmos w=4u l=2u ng=1
xmanb ahb ahb vss vss sg13_lv_nmos w=4u l=2u ng=1
xmand vgn aha vss vss sg13_lv_nmos w=4u l=2u ng=1
xmane ahm ahb vss vss sg13_lv_nmos w=4u l=2u ng=1
xmaph ahm ahm vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmape vgn ahm vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xrza vgn za vss rppd w=1u l=11u b=0 $ 3 kohm, zero near the replica pole
* At 2 pF the replica loop rang near 15 MHz at the fast corner and 8 MHz at the slow one,
* which the settling run showed as 5 to 8 ps of wander, so both loops carry 4 pF.
xcca za r cap_cmim w=51u l=51u $ 4 pF Miller

* UP replica, matched to a DN replica at vctrl
xmru nu vgp vdd vdd sg13_lv_pmos w=24u l=1u ng=2 $ two UP fingers
xsru u vss nu vdd sg13_lv_pmos w=2u l=0.13u ng=2
xsrn2 u vdd nr2 vss sg13_lv_nmos w=2u l=0.13u ng=2
xmrn2 nr2 vgn vss vss sg13_lv_nmos w=8u l=1u ng=2

* UP loop amplifier
xmbn1 bga u bnt vss sg13_lv_nmos w=16u l=0.5u ng=4 $ weak inversion for a low Vgs at the top of vctrl
xmbn2 bgb vctrl bnt vss sg13_lv_nmos w=16u l=0.5u ng=4
xmbnt bnt ibias vss vss sg13_lv_nmos w=1u l=8u ng=1 $ 2.5 uA tail, slow on purpose
xmbpa bga bga vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ wide diode keeps the pair out of triode at the top of vctrl
xmbpb bgb bgb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmbpc vgp bga vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmbpd bgm bgb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmbnm bgm bgm vss vss sg13_lv_nmos w=4u l=2u ng=1
xmbnc vgp bgm vss vss sg13_lv_nmos w=4u l=2u ng=1
xmbp1 bha u bpt vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ takes over below vctrl = 0.5 V
xmbp2 bhb vctrl bpt vdd sg13_lv_pmos w=32u l=0.5u ng=8
xmbpt bpt pb vdd vdd sg13_lv_pmos w=10u l=4u ng=1 $ 2 uA tail
xmbna bha bha vss vss sg13_lv_nmos w=4u l=2u ng=1
xmbnb bhb bhb vss vss sg13_lv_nmos w=4u l=2u ng=1
xmbnd vgp bha vss vss sg13_lv_nmos w=4u l=2u ng=1
xmbne bhm bhb vss vss sg13_lv_nmos w=4u l=2u ng=1
xmbph bhm bhm vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmbpe vgp bhm vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xrzb vgp zb vss rppd w=1u l=11u b=0
xccb zb u cap_cmim w=51u l=51u $ 4 pF Miller

* Dummy-node buffer
xmcn1 cga dummy cnt vss sg13_lv_nmos w=16u l=0.5u ng=4 $ weak inversion for a low Vgs at the top of vctrl
xmcn2 cgb vctrl cnt vss sg13_lv_nmos w=16u l=0.5u ng=4
xmcnt cnt ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 $ 10 uA tail
xmcpa cga cga vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ wide diode keeps the pair out of triode at the top of vctrl
xmcpb cgb cgb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmcpc cx cga vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmcpd cgm cgb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmcnm cgm cgm vss vss sg13_lv_nmos w=4u l=2u ng=1
xmcnc cx cgm vss vss sg13_lv_nmos w=4u l=2u ng=1
xmcp1 cha dummy cpt vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ takes over below vctrl = 0.5 V
xmcp2 chb vctrl cpt vdd sg13_lv_pmos w=32u l=0.5u ng=8
xmcpt cpt pb vdd vdd sg13_lv_pmos w=40u l=4u ng=2 $ 8 uA tail
xmcna cha cha vss vss sg13_lv_nmos w=4u l=2u ng=1
xmcnb chb chb vss vss sg13_lv_nmos w=4u l=2u ng=1
xmcnd cx cha vss vss sg13_lv_nmos w=4u l=2u ng=1
xmcne chm chb vss vss sg13_lv_nmos w=4u l=2u ng=1
xmcph chm chm vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmcpe cx chm vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmpo dummy cx vdd vdd sg13_lv_pmos w=64u l=1u ng=8 $ sources the full DN current
xmno dummy ibias vss vss sg13_lv_nmos w=8u l=4u ng=2 $ 40 uA class A sink
xrzc cx zc vss rppd w=1u l=6u b=0 $ 1.6 kohm
xccc zc dummy cap_cmim w=45u l=45u $ 3 pF Miller, below the mirror poles
xcdummy dummy vss cap_cmim w=26u l=26u $ 1 pF holds the dummy node through a pulse

* Wire loads
cwvctrl vctrl vss 40f $ 200 um to the filter and the VCO
cwdummy dummy vss 20f $ 100 um
cwvgn vgn vss 20f $ 100 um along the DN legs
cwvgp vgp vss 20f $ 100 um along the UP legs
.ends chargepump
