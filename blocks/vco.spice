* LC VCO core
.subckt vco vdd vss outp outn vctrl b0 b1 b2 b3 ibias

* tail mirror, 200 to 1
xmbias ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ one 2 um finger at 20 uA
xmtail tail ibias vss vss sg13_lv_nmos w=400u l=0.5u ng=200 $ 200 fingers, 4 mA once oscillating

* cross-coupled pairs
xmn1 outp outn tail vss sg13_lv_nmos w=120u l=0.26u ng=60 $ start-up gain 2.5 at the slow corner with the PMOS pair
xmn2 outn outp tail vss sg13_lv_nmos w=120u l=0.26u ng=60
* The PMOS pair is at minimum length because at 0.26 um its gate capacitance alone
* took a third of the tank at 5.35 GHz and left a start-up gain of 1.8 at the slow corner.
xmp1 outp outn vdd vdd sg13_lv_pmos w=300u l=0.13u ng=150 $ sets the tank common mode near 0.62 V
xmp2 outn outp vdd vdd sg13_lv_pmos w=300u l=0.13u ng=150

* varactors
* Source, drain and bulk are at vctrl, so the bulk needs an isolated p-well (isolbox).
* A higher vctrl takes the channel out of inversion for more of the cycle and raises the frequency.
xvarp vctrl outp vctrl vctrl sg13_lv_nmos w=41u l=0.5u ng=41 rfmode=1 $ widest band cover, a larger varactor cuts the swing and saturates at low vctrl
xvarn vctrl outn vctrl vctrl sg13_lv_nmos w=41u l=0.5u ng=41 rfmode=1

* bank bit 0, unit capacitor 49 fF
xcp0 outp bp0 cap_cmim w=5.7u l=5.7u
xcn0 outn bn0 cap_cmim w=5.7u l=5.7u
xsw0 bp0 b0 bn0 vss sg13_lv_nmos w=16u l=0.13u ng=8 $ series Q near 20 with the unit pair
xinv0 bbar0 b0 vdd vss sg13g2_inv_1
xrp0 bp0 bbar0 vss rppd w=0.5u l=40u b=0 $ 21 kohm, bottom plates to vdd when off and to vss when on
xrn0 bn0 bbar0 vss rppd w=0.5u l=40u b=0

* bank bit 1
xcp1 outp bp1 cap_cmim w=5.7u l=11.4u
xcn1 outn bn1 cap_cmim w=5.7u l=11.4u
xsw1 bp1 b1 bn1 vss sg13_lv_nmos w=32u l=0.13u ng=16
xinv1 bbar1 b1 vdd vss sg13g2_inv_1
xrp1 bp1 bbar1 vss rppd w=0.5u l=40u b=0
xrn1 bn1 bbar1 vss rppd w=0.5u l=40u b=0

* bank bit 2
xcp2 outp bp2 cap_cmim w=11.4u l=11.4u
xcn2 outn bn2 cap_cmim w=11.4u l=11.4u
xsw2 bp2 b2 bn2 vss sg13_lv_nmos w=64u l=0.13u ng=32
xinv2 bbar2 b2 vdd vss sg13g2_inv_1
xrp2 bp2 bbar2 vss rppd w=0.5u l=40u b=0
xrn2 bn2 bbar2 vss rppd w=0.5u l=40u b=0

* bank bit 3
xcp3 outp bp3 cap_cmim w=11.4u l=22.8u
xcn3 outn bn3 cap_cmim w=11.4u l=22.8u
xsw3 bp3 b3 bn3 vss sg13_lv_nmos w=128u l=0.13u ng=64
xinv3 bbar3 b3 vdd vss sg13g2_inv_1
xrp3 bp3 bbar3 vss rppd w=0.5u l=40u b=0
xrn3 bn3 bbar3 vss rppd w=0.5u l=40u b=0

* wire loads
cwoutp outp vss 8f $ 40 um across pairs, varactor and bank
cwoutn outn vss 8f $ 40 um
cwtail tail vss 4f $ 20 um
cwvctrl vctrl vss 6f $ 30 um between the varactors

.ends vco
