# Bring-up code

The bring-up code in `sw/bringup.c` is the host's side of the register port. It sets the windows and the rate, enables the IP and starts the sequence, polls STATUS until lock, and then changes N to the other rate, back, and to the other rate again. Every step is printed with its time, and the program exits non-zero at the first step that fails. The code reaches the IP only through the platform calls of `sw/bringup.h` (one register write, one register read, a wait in clk_logic cycles or in microseconds, and the time), so the same file can run on a host with real register access. `sw/laoclockgen_regs.h` holds the addresses and fields of the register map, and `tests/test_bringup.py` checks them against `rtl/laoclockgen_registers.sv`.

Here the platform is `sw/harness.cpp`, a C++ harness around the model built by Verilator. `sw/bringup_top.sv` places the model's PLL with the logic (`pll_model`) and brings out the register port and the model's assertion count. The harness launches every access just after a falling edge of clk_logic, so the rising edge samples it half a cycle later, and it takes read data one cycle after it sets reg_addr. Waits advance the simulation by whole clk_logic cycles (12.8 ns).

## Running it

```
make bringup RATE=9p6875
make bringup RATE=10
```

RATE=9p6875 starts at N = 31 and changes to N = 32, and RATE=10 starts at N = 32 and changes to N = 31. The first target builds the model, the logic, the harness and the C code once into `build/bringup/`, and later runs reuse that build until a source changes. `make bringup-rates` runs both rates on one build and fails if either fails, and `make check` runs it, so a failed bring-up fails CI.

The model reads `sw/model_params_typical.txt`, the parameter set that the model bench measured at typical in the run recorded as model_typical_bringup. To measure it again, run the model bench at typical and write its set with `python3 benches/record.py sim OUT model typical LOG --bringup --name NAME`. The logic bench's sets in `tests/cases/` are left as they are.

## Steps

| Step | Registers | The step fails when |
|---|---|---|
| Reset | STATUS and CTRL are read | either reads other than 0 |
| Registers | WINDOWS = 0 (256 and 1024 cycles), RATE of the first N, both read back | a read-back differs |
| Lock from enable | CTRL = enable and start, then STATUS every 5 cycles, at most 1000 reads (64 us) | cal_fail is set with busy low, no lock within the reads, lock after 50 us, or STATUS other than lock and cal_done (busy aside) |
| Hold | STATUS after 10 us | lock has fallen or loss_of_lock is set |
| Change of N, with calibration | RATE of the second N, then STATUS as above | lock is still set 16 reads after the write, or any of the above |
| Change back, with stored codes | RATE of the first N | as above, or band and pump code differ from those of that rate's calibration |
| Change again, with stored codes | RATE of the second N | as above |

When cal_done rises, the code prints the band, the pump code and KVCOUNT. Every read of BAND, PUMP and STATUS fails the step if a bit outside its field is set, and KVCOUNT must lie within 1 to 8191. Lock times run from the clk_logic cycle of the write to the first STATUS read that shows lock, so they can read up to one poll (64 ns) later than the model bench, which watches lock itself.

The program exits with 0 when every step passed and the model raised no assertion, with 1 when a step failed or the model raised an assertion, and with 2 for an unknown rate. A missing or garbled parameter file stops the model before the first step, with exit code 1 from Verilator.

## Results

Both runs use the model at typical and the parameter set of record model_typical_bringup.

| Rate | Lock from enable | First change of N, with calibration | Change back | Change again | Record |
|---|---|---|---|---|---|
| 9.6875 Gb/s | 34.94 us at N = 31 | 33.68 us to N = 32 | 1.95 us | 2.01 us | bringup_9p6875 |
| 10 Gb/s | 34.69 us at N = 32 | 33.93 us to N = 31 | 2.01 us | 2.01 us | bringup_10 |

| Rate | N = 32: band, pump code, KVCOUNT | N = 31: band, pump code, KVCOUNT | Record |
|---|---|---|---|
| 9.6875 Gb/s | 6, 6, 27 | 8, 7, 25 | bringup_9p6875 |
| 10 Gb/s | 6, 6, 27 | 8, 6, 26 | bringup_10 |

Every lock and relock meets the specification's 50 us. Note that N = 31 trims to code 6 when it is calibrated after a lock at N = 32 and to code 7 from a cold start, because its count difference is 26 against 25. The model bench's cold starts at the same parameters gave 34.68 us at N = 32 and 34.89 us at N = 31 with the same bands and codes (record model_typical_bringup).

The same program was also run by hand on the logic bench's slow and fast parameter sets, outside CI. Lock from enable took 34.37 and 34.50 us at slow and 34.69 and 34.75 us at fast (RATE=9p6875 and RATE=10), the change of N with calibration 33.42 to 33.80 us and with stored codes 1.75 us, on bands 8 and 11 at slow and 2 and 5 at fast (N = 32 and 31), with pump code 7 at slow and 6 at fast (records bringup_9p6875_slow, bringup_10_slow, bringup_9p6875_fast, bringup_10_fast).

The build took 20.7 CPU-seconds of user and system time and each run under 0.1 CPU-seconds (records bringup_9p6875 and bringup_10). Verilator compiles the model's C++ at -O1 (OPT_FAST and OPT_GLOBAL) with two compiler processes, and `make model-verilator` does the same.
