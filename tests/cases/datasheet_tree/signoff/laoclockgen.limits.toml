# Trimmed copy of the locked rows, for the datasheet and record tests

kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "the blocks are analog and mixed-signal circuits, judged by the rows below and not by Liberty timing"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
hbt = "typ"
params = { coil_q = 10 }

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { coil_q = 10 }

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { coil_q = 12 }

[[spec]]
name = "vco_low_end"
figure = "vco.fmin_ghz"
max = 4.80
unit = "GHz"
about = "Lowest frequency reached, lowest band at the lowest control voltage (VCO bench)"

[[spec]]
name = "vco_high_end"
figure = "vco.fmax_ghz"
min = 5.04
unit = "GHz"
about = "Highest frequency reached, highest band at the highest control voltage (VCO bench)"

[[spec]]
name = "prescaler_division"
figure = "prescaler.miscounts"
max = 0
unit = "periods"
at = { fin_ghz = [4.5, 4.9, 5.3] }
about = "Output periods that are not 4 or 5 input periods as the modulus asks (prescaler bench)"

[[spec]]
name = "loop_bandwidth"
figure = "model.bw_mhz"
min = 1.5
max = 2.5
unit = "MHz"
about = "Open-loop unity-gain frequency after trim, N = 31 and 32 (model)"

[[spec]]
name = "loop_bandwidth_stretch"
figure = "model.bw_mhz"
min = 1.7
max = 2.3
unit = "MHz"
stretch = true
about = "Bandwidth within 15 % after trim (model)"

[[spec]]
name = "jitter"
figure = "noise.jitter_ps"
max = 1.5
unit = "ps"
corners = ["typical"]
reason = "the specification sets integrated jitter at the typical corner only"
about = "Random jitter 10 kHz to 40 MHz, estimate from .noise and the impulse sensitivity function (model)"

[[spec]]
name = "jitter_stretch"
figure = "noise.jitter_ps"
max = 1.2
unit = "ps"
stretch = true
corners = ["typical"]
reason = "the specification sets integrated jitter at the typical corner only"
about = "Random jitter estimate, stretch goal (model)"

[[spec]]
name = "total_power"
figure = "cycles.power_mw"
max = 36
unit = "mW"
corners = ["typical"]
reason = "the specification sets total power at the typical corner only"
about = "Supply power of every block on transistors, in lock (cycles bench, transistors)"
