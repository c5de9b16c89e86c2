PFD and reference buffer testbench

.param tper=6.4n tdiv=0 tgate=46.5n

* Start the clocks after the supply ramp. A div edge lost in the ramp would pair each div edge
* with the wrong ref edge, and the PFD keeps that pairing for the whole run.
.param tref=4n

* supplies, one for each block under test
* The supplies ramp up from zero, because the operating point of the latches does not
* converge at ss and -40 C. The flip-flops settle into their own states during the ramp.
Vdd vdd 0 PWL(0 0 1n {vdd})
Vrefbuf vddref 0 PWL(0 0 1n {vdd})
Vpfd vddpfd 0 PWL(0 0 1n {vdd})

* reference through 50 ohm with 100 ps edges
Vref refsrc 0 PULSE(0 {vdd} {tref} 100p 100p {tper/2-100p} {tper})
Rref refsrc refin 50
Xrefbuf vddref 0 refin ref clklogic refbuf
Cclklogic clklogic 0 5f

* divider edge through a replica of the reference path, so the offset at the sources is the
* offset at the PFD
Vdiv divsrc 0 PULSE(0 {vdd} {tref+tdiv} 100p 100p {tper/2-100p} {tper})
Rdiv divsrc divin 50
Xdivdrive vdd 0 divin div divclk refbuf
Cdivclk divclk 0 5f

* loopen from the logic, dropped clear of every pulse
Vloop loopsrc 0 PWL(0 0 1n {vdd} {tgate} {vdd} {tgate+100p} 0)
Rloop loopsrc loopen 2k

Xpfd vddpfd 0 ref div loopen up upb dn dnb lockwin pfd

* charge pump switch gates, channels held at the control voltage, and the logic input
Vctrl vctrl 0 PWL(0 0 1n {vdd/2})
xloadup vctrl up vctrl vdd sg13_lv_pmos w=54u l=0.13u ng=27
xloadupb vctrl upb vctrl vdd sg13_lv_pmos w=54u l=0.13u ng=27
xloaddn vctrl dn vctrl 0 sg13_lv_nmos w=27u l=0.13u ng=27
xloaddnb vctrl dnb vctrl 0 sg13_lv_nmos w=27u l=0.13u ng=27
Clockwin lockwin 0 3f

.option method=trap
.control

* zero offset: overlap, quiet lock window, power
alterparam tdiv=0
reset
tran 5p 70n 0 20p
meas tran supply find v(vdd) at=10n > /dev/null
let half = supply / 2
set half = "$&half"
set supply = "$&supply"
meas tran overlap_up trig v(up) val=$half rise=4 targ v(up) val=$half fall=4 > /dev/null
meas tran overlap_dn trig v(dn) val=$half rise=4 targ v(dn) val=$half fall=4 > /dev/null
meas tran lockwin_max max v(lockwin) from=15n to=40n > /dev/null
meas tran ipfd avg i(vpfd) from=14n to=39.6n > /dev/null
meas tran iref avg i(vrefbuf) from=14n to=39.6n > /dev/null
meas tran tclk1 when v(clklogic)=$half rise=3 > /dev/null
meas tran tclk2 when v(clklogic)=$half rise=5 > /dev/null
* keep the gating waveforms for pfd_post.py
wrdata pfd_gate_zero.txt v(up) v(dn) v(loopen)
let value = 0.5 * (overlap_up + overlap_dn) * 1e12
set overlap = "$&value"
let value = lockwin_max gt $half
set quiet = "$&value"
let value = -ipfd * $supply * 1e3
set pfdpower = "$&value"
let value = -iref * $supply * 1e3
set refpower = "$&value"
let value = 2e-6 / (tclk2 - tclk1)
set clkfreq = "$&value"

* reference leads by 50 ps; its widths are read at the fourth edge, near 24 ns
alterparam tdiv=50p
reset
tran 5p 30n 0 20p
meas tran up_lead trig v(up) val=$half rise=4 targ v(up) val=$half fall=4 > /dev/null
meas tran dn_lead trig v(dn) val=$half rise=4 targ v(dn) val=$half fall=4 > /dev/null
let value = up_lead * 1e12
set upwidth = "$&value"
let value = dn_lead * 1e12
set dnwidth = "$&value"

* 2 ns offset either way sets the lock window; two reference edges follow the gating, to 60 ns
alterparam tdiv=2n
reset
tran 5p 60n 0 20p
meas tran lockwin_lag min v(lockwin) from=15n to=40n > /dev/null
wrdata pfd_gate_lag.txt v(up) v(dn) v(loopen)
let value = lockwin_lag gt $half
set lagset = "$&value"
alterparam tdiv=-2n
reset
tran 5p 60n 0 20p
meas tran lockwin_lead min v(lockwin) from=15n to=40n > /dev/null
wrdata pfd_gate_lead.txt v(up) v(dn) v(loopen)
let value = (lockwin_lead gt $half) and $lagset
set lockset = "$&value"

echo "overlap_ps = $overlap"
echo "up_width_ps = $upwidth"
echo "dn_width_ps = $dnwidth"
echo "lockwin_false = $quiet"
echo "lockwin_true = $lockset"
echo "pfd_power_mw = $pfdpower"
echo "refbuf_power_mw = $refpower"
echo "clklogic_mhz = $clkfreq"
* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
