# Design failures

Each entry is a version that did not work, what caused it and what fixed it.

## Bias and charge pump

**Amplifier output range.** A five-transistor amplifier with an NMOS pair cannot pull its output below vctrl - Vgs near the top of vctrl, and the PMOS-pair version cannot rise above vctrl + Vsg near the bottom. The pump's replica loops lost regulation at 0.25 V or 0.95 V, and level shifters only narrowed the gap. Fix: a symmetrical rail-to-rail amplifier with a current-mirror output.

**NMOS copies move with drain voltage.** An sg13_lv_nmos copy at L = 2 um changed 8 % between Vds of 0.36 V and 0.6 V, and 13 % over 0.1 to 1.0 V even at L = 4 um, so a plain DN mirror cannot hold the 5 % current target. Fix: a DN replica loop that holds a replica leg at vctrl, and an UP-to-DN replica loop.

**Oscillating bias loops.** After the rail-to-rail change, the reference loop and the tap buffer oscillated because the mirror poles sat near 20 MHz. Fix: the reference amplifier went back to a slow five-transistor stage with a 2.5 uA tail, the buffers got 3 pF of Miller compensation and L = 1 um PMOS mirrors, and the replica amplifiers run on 2 to 2.5 uA tails with 2 pF of Miller compensation.

**Bias did not start.** With the slow reference amplifier, a start-up leg that fed the NMOS bias line left too weak a tail to pull the PMOS gate line down. Fix: the start-up leg pulls the PMOS gate line down directly.

**Shared steering switch acting as a cascode.** At vctrl = 0.95 V one shared DN switch had only 0.25 V of gate drive, and the legs' drain sat 70 mV away from the replica's, giving 2.5 % UP-DN mismatch at code 0. Fix: a steering pair on every leg with the replica's width per finger, which gives 0.25 % mismatch.

**Comparisons in .control.** In an ngspice .control block `<` and `>` are redirections ("ambiguous output redirect"). Fix: `lt` and `gt`.

## Divider chain

**Kit devices need the x prefix.** Instances with an `m` or `r` prefix failed with "could not find a valid modelname", because the kit's devices are subcircuits.

**Well bias reached only 0.14 V.** A PMOS switch in the well's pull-down path saturated and limited the current. Fix: an NMOS switch at the bottom of the rppd divider.

**Miscounts at the slow corner with a sine clock (6 periods instead of 5).** The well lagged the clock by about half a period behind a weak clock inverter, and the b node rose before node a had shut its pull-up off. Fix: a weaker predischarge NMOS, a larger input PMOS, a larger output stage and a stronger clock inverter.

**A three-stage psdrv failed at the slow corner** with a small sine-like input. Fix: two stages of 8 um / 4 um devices, which give full swing.

**The counter never reloaded (div every 64 periods).** A nor4_1 driving seven loads rose only to 0.7 V in 700 ps. Fix: two nor2_1 and an and2_2.

**The wells moved the same in both clock phases** (103 mV conducting, 104 mV holding). The divider's lower node swung slowly and delayed the well. Fix: a capacitive kick from the clock and a PMOS switch to vdd, which separate the phases partly.

**Operating point failed in 2 of 10 mismatch samples.** The latch states were undefined at DC. Fix: initial conditions on the prescaler and counter state nodes in the benches.

## Closed loop

**The settling run was too slow for CI.** With a 5 GHz d_osc driving a d_fdiv, 30 reference cycles took 232 s of CPU time, which put a settling run near an hour. Two causes: ngspice drops the transient truncation tolerance to 1 for the whole circuit when XSPICE devices are present, and the 5 GHz events forced time points between the divider edges. Fix: `set xtrtol=7` in the run's .spiceinit and one d_osc tabled at f_vco / N, so only divider edges are events. The same 30 cycles then took 95 s.

## Prescaler wells

**Holding-phase forward bias near 200 mV.** The lower rppd of each well's bias pair stays connected while the PMOS hold, so the hold switch (about 0.7 kohm) fights the 3.7 kohm leg, and the well sits at 200 to 230 mV of forward bias in both phases (230 to 260 mV while conducting). Tried: switching the lower leg off during the hold phase. Not fixed yet; the first cut stays in place.

**A lower leg switched from clkb put the well half a period late.** At 5.3 GHz the clock is nearly a sine with about 60 ps edges and clkb lags it by about 30 ps, and the coupling kick was absorbed by the hold switch that was still on. The phases came out reversed (59 mV while conducting, 101 mV while holding). Tried: a PMOS gated straight from clk, no hold switch, one well per flip-flop with a coupling capacitor. That version had the right phases at typical and at the cold crossing (225 mV conducting, -17 mV holding) but miscounted at the slow corner at 5.3 GHz, because the added clock load cut the clock swing to 0.17 to 0.94 V. Reverted.

**Wire loads on the latch nodes break division at the slow corner.** Adding 2 to 3 fF (10 to 15 um) on x1 to x3 made the first cut miscount at slow, 5.3 GHz (23 to 26 miscounts). The ratioed latches have no margin for it. Not fixed: the latch nodes carry no wire estimate yet, and a faster latch or a compact placement is needed before layout.
