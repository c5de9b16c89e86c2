* CML output buffer
.subckt outbuf vdd vss inp inn outp outn ibias

* tail mirror, 135 to 1
xdiode ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 $ one 4 um finger at 20 uA
xtail tail ibias vss vss sg13_lv_nmos w=540u l=0.5u ng=135 $ 135 fingers, 2.7 mA, saturated above 0.15 V

* gate bias, 0.75 vdd
* The gates sit above the tank's common mode so the tail keeps its headroom at the crossings,
* and low enough that the on device stays saturated at the top of the input swing.
xbiastop vdd gatebias vss rppd w=1u l=40u b=0 $ 10.5 kohm, 29 uA in the divider
xbiasbot gatebias vss vss rppd w=1u l=120u b=0 $ 31 kohm
xgatep gatebias gatep vss rppd w=1u l=20u b=0 $ 5.3 kohm, corner near 200 MHz with the coupling cap
xgaten gatebias gaten vss rppd w=1u l=20u b=0

* coupling from the tank
xcoupp inp gatep cap_cmim w=10u l=10u $ 150 fF, 80 % of the swing onto the gate
xcoupn inn gaten cap_cmim w=10u l=10u

* switching pair
xpairp outn gatep tail vss sg13_lv_nmos w=40u l=0.13u ng=20 $ 0.66 V gate-source at half the tail
xpairn outp gaten tail vss sg13_lv_nmos w=40u l=0.13u ng=20

* loads, 130 ohm each
xloadp vdd outp vss rppd w=6u l=2.7u b=0 $ 6 um wide for 0.45 mA/um at the full tail
xloadn vdd outn vss rppd w=6u l=2.7u b=0

* wire to the serializer
cwoutp outp vss 20f $ 100 um
cwoutn outn vss 20f $ 100 um

.ends outbuf
