# Trimmed copy of the project rows, for the datasheet and record tests
include = "signoff/laoclockgen.limits.toml"

[[spec]]
name = "output_swing"
figure = "outbuf.swing_mv"
min = 250
unit = "mV"
about = "Single-ended peak-to-peak swing at clk_p and clk_n into 50 fF and wire (outbuf bench)"

[[spec]]
name = "prescaler_top_speed"
figure = "prescaler.modulus_errors"
max = 0
unit = "periods"
corners = ["slow"]
at = { fin_ghz = 6.0 }
reason = "the slow corner is the prescaler's slowest, and 6.0 GHz is 13 % above the 5.3 GHz row"
about = "Prescaler periods off the modulus at 6.0 GHz, the counters aside (prescaler bench)"
