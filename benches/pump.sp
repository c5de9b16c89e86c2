Pump currents, reference and taps

.param static=1
.param hold={static > 0.5 ? 1m : 1e12}

* Supply and bias
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
xbias vdd 0 en tap0 tap1 vctrl ibias_cp ibias_vco ibias_buf bias
vref ibias_cp ibias_pump 0
xvcodiode ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=4u ng=1
xbufdiode ibias_buf ibias_buf 0 0 sg13_lv_nmos w=4u l=4u ng=1

* Tap code, 00 for the static points, then mid, lo and hi with 50 ps edges, 1.5 us at mid and lo
* and 2 us at hi; a tap move settled within 0.63 us at slow (record pump_slow)
* The transient starts at mid, because with the tap off vctrl floats at DC and the operating
* point gave NaN at ss, -40 C and 1.26 V.
vtap0 tap0_s 0 pwl(0 0 1.5u 0 1.50005u {vdd})
vtap1 tap1_s 0 pwl(0 {vdd - static * vdd} 1.5u {vdd} 1.50005u 0 3u 0 3.00005u {vdd})
rtap0 tap0_s tap0 1k
rtap1 tap1_s tap1 1k

* Static cases, k = 6 codeindex + 3 direction + vctrl index
vcase k 0 0
bvctrl vset 0 v = 0.25 + ({vdd} - 0.5) * (v(k) - 3 * floor(v(k) / 3 + 0.01)) / 2
bdir dir 0 v = floor(v(k) / 3 + 0.01) - 2 * floor(v(k) / 6 + 0.01)
bcode cidx 0 v = floor(v(k) / 6 + 0.01)
bup up_s 0 v = {static} * {vdd} * (v(dir) < 0.5 ? 1 : 0)
bdn dn_s 0 v = {static} * {vdd} * (v(dir) > 0.5 ? 1 : 0)
bupb upb_s 0 v = {vdd} - v(up_s)
bdnb dnb_s 0 v = {vdd} - v(dn_s)
bc0 c0_s 0 v = {static} > 0.5 ? (v(cidx) > 1.5 ? {vdd} : 0) : 0
bc1 c1_s 0 v = {static} > 0.5 ? (v(cidx) > 0.5 ? {vdd} : 0) : {vdd}
bc3 c3_s 0 v = {static} > 0.5 ? (v(cidx) > 1.5 ? {vdd} : 0) : 0
rup up_s up 1k
rupb upb_s upb 1k
rdn dn_s dn 1k
rdnb dnb_s dnb 1k
rc0 c0_s c0 1k
rc1 c1_s c1 1k
rc2 c1_s c2 1k
rc3 c3_s c3 1k

* Pump and filter, vctrl held through rhold for the static points
xpump vdd 0 up upb dn dnb vctrl ibias_pump c0 c1 c2 c3 chargepump
xfilter vctrl 0 loopfilter
rhold vctrl vmeter {hold}
vhold vmeter vset 0

.options method=trap
.control
* Static currents, 18 cases
dc vcase 0 17 1
let units = 12 + 6 * floor(v(cidx) + 0.01) + 3 * floor(v(cidx) / 2 + 0.01)
let ipump = abs(i(vhold))
let error = abs(ipump / (10e-6 * units) - 1)
let iup = vector(9)
let idn = vector(9)
let n = 0
while n lt 3
  let m = 0
  while m lt 3
    let iup[3 * n + m] = ipump[6 * n + m]
    let idn[3 * n + m] = ipump[6 * n + 3 + m]
    let m = m + 1
  end
  let n = n + 1
end
let mismatch = abs(iup - idn) / ((iup + idn) / 2)
let icp_ua = 1e6 * (iup[4] + idn[4]) / 2
let icp_code0_ua = 1e6 * (iup[1] + idn[1]) / 2
let icp_code15_ua = 1e6 * (iup[7] + idn[7]) / 2
let icp_error_pct = 100 * vecmax(error)
let ratio_error = abs(ipump / (0.5 * i(vref) * units) - 1)
let icp_ratio_error_pct = 100 * vecmax(ratio_error)
let mismatch_pct = 100 * vecmax(mismatch)
let iref_ua = 1e6 * i(vref)[4]
let up_dn_ua = 1e6 * ipump
print up_dn_ua
echo "icp_code0_ua = $&icp_code0_ua"
echo "icp_ua = $&icp_ua"
echo "icp_code15_ua = $&icp_code15_ua"
echo "icp_error_pct = $&icp_error_pct"
echo "icp_ratio_error_pct = $&icp_ratio_error_pct"
echo "mismatch_pct = $&mismatch_pct"
echo "iref_ua = $&iref_ua"

* Tap moves into the filter, vctrl free
alterparam static=0
reset
tran 1n 5u
meas tran tap_mid_v find v(vctrl) at=1.49u
meas tran tap_lo_v find v(vctrl) at=2.99u
meas tran tap_hi_v find v(vctrl) at=4.99u
let tolerance = 0.0025 * abs(tap_hi_v - tap_lo_v)
let late = (time gt 3u) * (abs(v(vctrl) - tap_hi_v) gt tolerance)
let tap_settle_us = 1e6 * (vecmax(time * late) - 3u)
echo "tap_settle_us = $&tap_settle_us"

* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
