# Trimmed copy of the drawn prescaler's locked row, for the datasheet and record tests

kind = "analog"
kit = "ihp-sg13g2"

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
name = "prescaler_division"
figure = "prescaler.miscounts"
max = 0
unit = "periods"
cell = "prescaler"
at = { fin_ghz = [4.5, 4.9, 5.3] }
about = "Output periods that are not 4 or 5 input periods as the modulus asks, extracted layout (prescaler bench)"
