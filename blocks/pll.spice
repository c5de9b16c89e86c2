* laoclockgen loop
.subckt pll vdd vss ref_in clk_p clk_n b0 b1 b2 b3 c0 c1 c2 c3 p0 p1 p2 p3 s0 s1
+ en loopen tap0 tap1 lockwin divhalf clklogic

* oscillator and tank
xcoil tankp tankn coil
xvco vdd vss tankp tankn vctrl b0 b1 b2 b3 ibias_vco vco
xbuf vdd vss tankp tankn clk_p clk_n ibias_buf outbuf

* divider chain
xdrv vdd vss tankn prescaler_clk psdrv
xdrvb vdd vss tankp prescaler_clkb psdrv
xpre vdd vss prescaler_clk prescaler_clkb mc prescaler_out prescaler
xcnt vdd vss prescaler_out p0 p1 p2 p3 s0 s1 mc div counters
xtog vdd vss div divhalf toggle

* detector, pump and filter
xref vdd vss ref_in ref clklogic refbuf
xpfd vdd vss ref div loopen up upb dn dnb lockwin pfd
xcp vdd vss up upb dn dnb vctrl ibias_cp c0 c1 c2 c3 chargepump
xlf vctrl vss loopfilter
xbias vdd vss en tap0 tap1 vctrl ibias_cp ibias_vco ibias_buf bias

* wire loads between blocks
* tank to psdrv and outbuf, 60 um
cw_tankp tankp vss 12f
cw_tankn tankn vss 12f
* prescaler to counters, 40 um
cw_pre prescaler_out vss 8f
* counters to pfd and toggle, 150 um
cw_div div vss 30f
* The wire on vctrl is in the pump and bias blocks, and C2 counts it.
* bias currents, 300 um each
cw_icp ibias_cp vss 60f
cw_ivco ibias_vco vss 60f
cw_ibuf ibias_buf vss 60f
.ends pll
