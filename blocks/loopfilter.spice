* Second-order passive loop filter
.subckt loopfilter vctrl vss

* Zero resistor, 12.4 kohm
xr vctrl c1top vss rppd w=1u l=11.29u b=3 $ same 1 um width as Rref, so R/Rref tracks

* C1, 25.7 pF in four plates
xc1a c1top vss cap_cmim w=60u l=71.3u $ 6.43 pF
xc1b c1top vss cap_cmim w=60u l=71.3u
xc1c c1top vss cap_cmim w=60u l=71.3u
xc1d c1top vss cap_cmim w=60u l=71.3u

* C2 tops up vctrl to 1.71 pF. Already on vctrl: 0.66 pF of VCO (varactors behind their filter,
* its capacitor and wire, from a 20 mV step at band 6, vctrl 0.53 V, typical) and 0.34 pF of idle
* pump and tap buffer with their wire loads (AC at 1 MHz, typical), so C2 = 1.71 - 0.66 - 0.34 = 0.71 pF.
xc2 vctrl vss cap_cmim w=21.4u l=21.4u $ 0.71 pF
.ends loopfilter
