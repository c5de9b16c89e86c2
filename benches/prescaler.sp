Prescaler through its clock drivers, loaded by the counters
.param fin = {fin_ghz*1e9}
.param tstop = {2n + 5*31/fin}

* supplies, with the drivers and the prescaler on their own for their power
vdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vpre vdd_pre 0 {vdd}

* tank-like differential drive, 150 ohm per side as the tank at Q = 10
vinp srcp 0 sin({vdd/2} 0.4 {fin})
vinn srcn 0 sin({vdd/2} -0.4 {fin})
rsrcp srcp tankp 150
rsrcn srcn tankn 150

* output buffer coupling capacitors on both tank nodes
cbufp tankp 0 20f
cbufn tankn 0 20f

* divider chain at P = 7, S = 3, so that both moduli occur
xdrv vdd_drv 0 tankn clk psdrv
xdrvb vdd_drv 0 tankp clkb psdrv
xps vdd_pre 0 clk clkb mc pout prescaler
xcnt vdd 0 pout hi hi hi lo hi hi mc div counters
xtog vdd 0 div tout toggle
vhi hi 0 {vdd}
vlo lo 0 0

* PFD clock pin and frequency counter clock pin, with wire
cpfd div 0 6f
cfreq tout 0 8f

* defined start: prescaler state, program count at 1 so that it reloads on the first edge
.ic v(xps.x1)=0 v(xps.x2)=0 v(xps.x3)={vdd}
.ic v(xcnt.c0_b)=0 v(xcnt.c1_b)={vdd} v(xcnt.c2_b)={vdd} v(xcnt.c3_b)={vdd}
.ic v(xcnt.w0_b)={vdd} v(xcnt.w1_b)={vdd} v(xcnt.dv_b)={vdd}

* input frequency in GHz, written beside the waveforms for the post script
vfreq freq 0 {fin_ghz}

.option method=trap
* 40 points an input period: at slow the counts were the same as with 50 and the well figures
* within 1.5 mV (record prescaler_slow_step40 against signoff_ci2)
.tran {1/(40*fin)} {tstop}

.control
run
wrdata prescaler_waves.txt v(freq) v(vdd) v(tankp) v(tankn) v(clk) v(pout) v(mc) v(div) v(tout) v(xps.well_master) v(xps.well_slave) i(vdrv) i(vpre)
* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
