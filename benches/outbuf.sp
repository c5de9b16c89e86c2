Output buffer testbench

.param fin=5g amp=0.4 rsource=100

* supplies, the buffer on its own
Vdd vdd 0 {vdd}
Vbuffer vddbuf 0 {vdd}

* bias block enabled with the tap buffer off, and vctrl held by the filter
Ven en 0 {vdd}
Vctrl vctrl 0 {vdd/2}
xbias vdd 0 en 0 0 vctrl ibias_cp ibias_vco ibias_buf bias

* diodes in place of the pump and VCO inputs
xdiodecp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xdiodevco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* 300 um of bias wire, as in the loop
Cibias ibias_buf 0 60f

* tank-like drive, 100 ohm a side around the tank's common mode
Vtankp sourcep 0 SIN({vdd/2} {amp} {fin} 0 0 0)
Vtankn sourcen 0 SIN({vdd/2} {amp} {fin} 0 0 180)
Rtankp sourcep inp {rsource}
Rtankn sourcen inn {rsource}

xdut vddbuf 0 inp inn clk_p clk_n ibias_buf outbuf

* serializer clock input
Cserp clk_p 0 50f
Csern clk_n 0 50f

.option method=trap
.control
let supply = @vdd[dc]
set supply = "$&supply"

* 5 GHz, then the 9.6875 Gb/s rate
foreach frequency 5g 4.84375g
  alterparam fin=$frequency
  reset
  tran 1p 10n 0 1p
  meas tran swing_p pp v(clk_p) from=6n to=10n > /dev/null
  meas tran swing_n pp v(clk_n) from=6n to=10n > /dev/null
  let split = v(clk_p) - v(clk_n)
  meas tran cross_rise when split=0 rise=1 td=6n > /dev/null
  let start = cross_rise
  set start = "$&start"
  meas tran cross_fall when split=0 fall=1 td=$start > /dev/null
  meas tran cross_next when split=0 rise=2 td=6n > /dev/null
  meas tran current avg i(vbuffer) from=6n to=10n > /dev/null
  let value = 500 * (swing_p + swing_n - abs(swing_p - swing_n))
  set swing = "$&value"
  let value = 100 * (cross_fall - cross_rise) / (cross_next - cross_rise)
  set duty = "$&value"
  let value = -current * $supply * 1e3
  set power = "$&value"
  echo "swing_mv = $swing"
  echo "duty_pct = $duty"
  echo "outbuf_power_mw = $power"
end
* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
