Whole divider chain at a programmed ratio
.param fin = 5.3e9
.param program = {floor(ratio/4)}
.param swallow = {ratio - 4*floor(ratio/4)}
.param tstop = {2n + 5*max(ratio, 16)/fin}

* supply
vdd vdd 0 {vdd}

* tank-like differential drive, 150 ohm per side as the tank at Q = 10
vinp srcp 0 sin({vdd/2} 0.4 {fin})
vinn srcn 0 sin({vdd/2} -0.4 {fin})
rsrcp srcp tankp 150
rsrcn srcn tankn 150

* output buffer coupling capacitors on both tank nodes
cbufp tankp 0 20f
cbufn tankn 0 20f

* chain
xdrv vdd 0 tankn clk psdrv
xdrvb vdd 0 tankp clkb psdrv
xps vdd 0 clk clkb mc pout prescaler
xcnt vdd 0 pout p0 p1 p2 p3 s0 s1 mc div counters
xtog vdd 0 div tout toggle

* program and swallow codes from the ratio
vp0 p0 0 {vdd*(floor(program/1) - 2*floor(program/2))}
vp1 p1 0 {vdd*(floor(program/2) - 2*floor(program/4))}
vp2 p2 0 {vdd*(floor(program/4) - 2*floor(program/8))}
vp3 p3 0 {vdd*(floor(program/8) - 2*floor(program/16))}
vs0 s0 0 {vdd*(floor(swallow/1) - 2*floor(swallow/2))}
vs1 s1 0 {vdd*(floor(swallow/2) - 2*floor(swallow/4))}

* PFD clock pin and frequency counter clock pin, with wire
cpfd div 0 6f
cfreq tout 0 8f

* defined start: prescaler state, program count at 1 so that it reloads on the first edge
.ic v(xps.x1)=0 v(xps.x2)=0 v(xps.x3)={vdd}
.ic v(xcnt.c0_b)=0 v(xcnt.c1_b)={vdd} v(xcnt.c2_b)={vdd} v(xcnt.c3_b)={vdd}
.ic v(xcnt.w0_b)={vdd} v(xcnt.w1_b)={vdd} v(xcnt.dv_b)={vdd}

* ratio written beside the waveforms for the post script
vratio ratio_level 0 {ratio}

.option method=trap
.tran {1/(50*fin)} {tstop}

.control
run
wrdata divider_waves.txt v(ratio_level) v(vdd) v(tankp) v(tankn) v(div) v(tout)
* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
