* Second-order passive loop filter
.subckt loopfilter vctrl vss

* Zero resistor, 16.5 kohm
xr vctrl c1top vss rppd w=1u l=15.05u b=3 $ same 1 um width as Rref, so R/Rref tracks

* C1, 19.3 pF in four plates
xc1a c1top vss cap_cmim w=60u l=53.5u $ 4.82 pF
xc1b c1top vss cap_cmim w=60u l=53.5u
xc1c c1top vss cap_cmim w=60u l=53.5u
xc1d c1top vss cap_cmim w=60u l=53.5u

* C2 tops up vctrl to 1.28 pF. Already on vctrl: 0.30 pF of VCO varactor (estimate)
* and 0.33 pF of pump and idle tap buffer with their wire loads (AC at 1 MHz, typical).
xc2 vctrl vss cap_cmim w=20.8u l=20.8u $ 0.65 pF
.ends loopfilter
