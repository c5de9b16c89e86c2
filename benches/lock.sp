Pump, detector and filter at a fixed phase offset

.param offset_ps=0
.param tper=6.4n tref=3n
.param tstop=1.5u

* Supply and enables
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vloopen loopen 0 {vdd}
vtap0 tap0 0 0
vtap1 tap1 0 0

* Pump code 6, Icp = 180 uA
vc0 c0 0 0
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 0

* Reference through 50 ohm with 100 ps edges
vrefsrc refsrc 0 pulse(0 {vdd} {tref} 100p 100p {tper/2-100p} {tper})
rrefsrc refsrc refin 50
xref vdd 0 refin ref clklogic refbuf
cclklogic clklogic 0 5f

* Divider edge through 200 ohm with 50 ps edges
* The source is delayed by the reference buffer's typical delay (tbuf), so offset_ps is close
* to the offset at the detector's inputs. pfd_offset_ps reports the offset seen there.
.param tbuf=137p
vdivsrc divsrc 0 pulse(0 {vdd} {tref+tbuf+offset_ps*1p-25p} 50p 50p {tper/2-50p} {tper})
rdivsrc divsrc div 200
cdiv div 0 30f

* Detector, pump, bias and filter
xpfd vdd 0 ref div loopen up upb dn dnb lockwin pfd
clockwin lockwin 0 5f
xpump vdd 0 up upb dn dnb vctrl ibias_cp c0 c1 c2 c3 chargepump
xbias vdd 0 en tap0 tap1 vctrl ibias_cp ibias_vco ibias_buf bias
rvcobias ibias_vco 0 25k
rbufbias ibias_buf 0 25k

* Filter and varactor load return to ground through the ammeter, so the net current into
* them is measured without a source between the pump and the filter
xfilter vctrl filter_return loopfilter
cvaractor vctrl filter_return 0.56p
vmeter filter_return 0 0

.ic v(vctrl)=0.53
.options method=trap
.tran 20p {tstop} 0 50p

.control
run

* Net charge into the filter, integrated on the solver's own steps
* The constants below repeat the .param lines, which a control block cannot read.
let charge = integ(i(vmeter))
linearize v(vctrl) charge v(ref) v(div) v(vdd)
let step = time[1] - time[0]
let tper = 6.4e-9
let tref = 3e-9
let icp = 10e-6 * (12 + 6)
let half = v(vdd)[0] / 2
let points = floor(tper / step + 0.5)

* Windows of one cycle centred between reference edges
let last = floor((time[length(time) - 1] - tref) / tper + 0.01) - 1
let count = 20
let span = 78

* Ripple, the worst of the last 20 cycles
let ripple = vector(count)
let cycle_charge = vector(count)
let k = 0
while k lt count
  let first = floor((tref + (last - count + k) * tper - tper / 2) / step + 0.5)
  let final = first + points
  let window = v(vctrl)[first, final]
  let ripple[k] = vecmax(window) - vecmin(window)
  let cycle_charge[k] = charge[final] - charge[first]
  let k = k + 1
end
let ripple_mv = 1e3 * vecmax(ripple)
let cycle_fc = 1e15 * cycle_charge
print cycle_fc
let current_wander_na = 1e9 * (vecmax(cycle_charge) - vecmin(cycle_charge)) / tper

* Drift and net current over the last 78 cycles, about 0.5 us
let final = floor((tref + last * tper - tper / 2) / step + 0.5)
let first = final - span * points
if first lt 0
  echo "lock: the run is too short for the drift window"
  let first = 0
  let span = -1
end
let vstart = mean(v(vctrl)[first, first + points])
let vend = mean(v(vctrl)[final, final + points])
let drift_mv_per_us = 1e-3 * (vend - vstart) / (span * tper)
let net_current_na = 1e9 * (charge[final] - charge[first]) / (span * tper)
let static_offset_ps = 1e12 * (charge[final] - charge[first]) / span / icp

* Change of that offset from the first half of the window to the second
let middle = first + floor(span / 2) * points
let early = (charge[middle] - charge[first]) - (charge[final] - charge[middle])
let offset_drift_ps_per_us = -1e12 * early / floor(span / 2) / icp / (floor(span / 2) * tper * 1e6)

* Offset at the detector's inputs, last cycle
let first = floor((tref + last * tper - tper / 4) / step + 0.5)
let index = vector(points)
let above = v(ref)[first, first + points - 1] ge half
let nref = vecmin(index + 1e9 * (1 - above)) + first
let above = v(div)[first, first + points - 1] ge half
let ndiv = vecmin(index + 1e9 * (1 - above)) + first
let tref_pfd = time[nref - 1] + step * (half - v(ref)[nref - 1]) / (v(ref)[nref] - v(ref)[nref - 1])
let tdiv_pfd = time[ndiv - 1] + step * (half - v(div)[ndiv - 1]) / (v(div)[ndiv] - v(div)[ndiv - 1])
let pfd_offset_ps = 1e12 * (tdiv_pfd - tref_pfd)

* Figures, the drift ones only from a whole window
echo "ripple_mv = $&ripple_mv"
echo "current_wander_na = $&current_wander_na"
echo "pfd_offset_ps = $&pfd_offset_ps"
if span gt 0
  echo "drift_mv_per_us = $&drift_mv_per_us"
  echo "net_current_na = $&net_current_na"
  echo "static_offset_ps = $&static_offset_ps"
  echo "offset_drift_ps_per_us = $&offset_drift_ps_per_us"
end

* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
