* LC VCO core
.subckt vco vdd vss outp outn vctrl b0 b1 b2 b3 ibias

* tail bias, 20 uA raised to about 390 uA for the tail mirror
* The tail gate is driven by a strong diode because a 20 uA diode let the tail's drain-gate
* capacitance push the gate 8 mV off as the swing built up, and the frequency then drifted
* 0.5 % with a time constant of 12 ns. The larger tail current also doubled the band cover,
* because the wider swing sweeps more of the varactor's capacitance.
xmbias ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ one 2 um finger at 20 uA
xmcopy pgate ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ as xmbias
xmpdiode pgate pgate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ 10 uA a finger
xmpout tailgate pgate vdd vdd sg13_lv_pmos w=72u l=0.5u ng=36 $ 36 fingers, 18 times the diode
xmtdiode tailgate tailgate vss vss sg13_lv_nmos w=20u l=0.5u ng=10 $ ten tail fingers, 2.9 mS
xmtail tail tailgate vss vss sg13_lv_nmos w=400u l=0.5u ng=200 $ 200 fingers, 4.9 mA at rest with the drain in triode

* cross-coupled pairs
xmn1 outp outn tail vss sg13_lv_nmos w=120u l=0.26u ng=60 $ start-up gain 2.5 at the slow corner with the PMOS pair
xmn2 outn outp tail vss sg13_lv_nmos w=120u l=0.26u ng=60
* The PMOS pair is at minimum length because at 0.26 um its gate capacitance alone
* took a third of the tank at 5.35 GHz and left a start-up gain of 1.8 at the slow corner.
xmp1 outp outn vdd vdd sg13_lv_pmos w=300u l=0.13u ng=150 $ sets the tank common mode near 0.62 V
xmp2 outn outp vdd vdd sg13_lv_pmos w=300u l=0.13u ng=150

* varactors
* Source, drain and bulk are at vvar, so the bulk needs an isolated p-well (isolbox).
* A higher vctrl takes the channel out of inversion for more of the cycle and raises the frequency.
xvarp vvar outp vvar vvar sg13_lv_nmos w=41u l=0.5u ng=41 rfmode=1 $ widest band cover, a larger varactor cuts the swing and saturates at low vctrl
xvarn vvar outn vvar vvar sg13_lv_nmos w=41u l=0.5u ng=41 rfmode=1

* varactor control node behind a resistor
* The varactors draw a common-mode current at twice the tank frequency. Without this filter it put
* 59 mV peak-to-peak on vctrl, where the pump switches and the tap buffer saw it.
xrdec vctrl vvar vss rppd w=1u l=5u b=0 $ 1.35 kohm, pole near 180 MHz with the varactors
xcdec vvar vss cap_cmim w=13u l=13u $ 0.25 pF, returns the ripple current inside the VCO

* bank bit 0, unit capacitor 56 fF
* The unit is 14 % above the first cut's 49 fF so that the bands reach 4.728 GHz with ss transistors
* and bcs capacitors, where the varactor's higher threshold lifts the whole range.
xcp0 outp bp0 cap_cmim w=6.09u l=6.09u
xcn0 outn bn0 cap_cmim w=6.09u l=6.09u
xsw0 bp0 b0 bn0 vss sg13_lv_nmos w=16u l=0.13u ng=8 $ series Q near 18 with the unit pair
xinv0 bbar0 b0 vdd vss sg13g2_inv_1
xrp0 bp0 bbar0 vss rppd w=0.5u l=40u b=0 $ 21 kohm, bottom plates to vdd when off and to vss when on
xrn0 bn0 bbar0 vss rppd w=0.5u l=40u b=0

* bank bit 1
xcp1 outp bp1 cap_cmim w=6.09u l=12.17u
xcn1 outn bn1 cap_cmim w=6.09u l=12.17u
xsw1 bp1 b1 bn1 vss sg13_lv_nmos w=32u l=0.13u ng=16
xinv1 bbar1 b1 vdd vss sg13g2_inv_1
xrp1 bp1 bbar1 vss rppd w=0.5u l=40u b=0
xrn1 bn1 bbar1 vss rppd w=0.5u l=40u b=0

* bank bit 2
xcp2 outp bp2 cap_cmim w=12.17u l=12.17u
xcn2 outn bn2 cap_cmim w=12.17u l=12.17u
xsw2 bp2 b2 bn2 vss sg13_lv_nmos w=64u l=0.13u ng=32
xinv2 bbar2 b2 vdd vss sg13g2_inv_1
xrp2 bp2 bbar2 vss rppd w=0.5u l=40u b=0
xrn2 bn2 bbar2 vss rppd w=0.5u l=40u b=0

* bank bit 3
xcp3 outp bp3 cap_cmim w=12.17u l=24.34u
xcn3 outn bn3 cap_cmim w=12.17u l=24.34u
xsw3 bp3 b3 bn3 vss sg13_lv_nmos w=128u l=0.13u ng=64
xinv3 bbar3 b3 vdd vss sg13g2_inv_1
xrp3 bp3 bbar3 vss rppd w=0.5u l=40u b=0
xrn3 bn3 bbar3 vss rppd w=0.5u l=40u b=0

* wire loads
cwoutp outp vss 8f $ 40 um across pairs, varactor and bank
cwoutn outn vss 8f $ 40 um
cwtail tail vss 4f $ 20 um
cwvvar vvar vss 6f $ 30 um between the varactors

.ends vco
