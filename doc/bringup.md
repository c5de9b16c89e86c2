# Bring-up code

The bring-up code in `sw/bringup.c` is the host's side of the register port. It sets the windows and the rate, enables the IP and starts the sequence, and polls STATUS until lock. After every lock it keeps polling lock and loss_of_lock for 100 us, so a loop that slips slowly is caught. It then changes N to the other rate, back, and to the other rate again, with the same hold after each relock. Every step is printed with its time. At the first step that fails, the code clears CTRL, so the IP neither retries nor keeps a failed loop enabled, and it exits with a code that names the failure. The code reaches the IP only through the platform calls of `sw/bringup.h` (one register write, one register read, a wait in clk_logic cycles or in microseconds, and the time), so the same file can run on a host with real register access. `sw/laoclockgen_regs.h` holds the addresses and fields of the register map, and `tests/test_bringup.py` checks them against `rtl/laoclockgen_registers.sv`.

Here the platform is `sw/harness.cpp`, a C++ harness around the model built by Verilator. `sw/bringup_top.sv` places the model's PLL with the logic (`pll_model`) and brings out the register port and the model's assertion count. The harness launches every access just after a falling edge of clk_logic, so the rising edge samples it half a cycle later, and it takes read data one cycle after it sets reg_addr. Waits advance the simulation by whole clk_logic cycles (12.8 ns).

## Running it

```
make bringup RATE=9p6875
make bringup RATE=10
make bringup-fail
```

RATE=9p6875 starts at N = 31 and changes to N = 32, and RATE=10 starts at N = 32 and changes to N = 31. The first target builds the model, the logic, the harness and the C code once into `build/bringup/`, and later runs reuse that build until a source changes. `make bringup-rates` runs both rates on one build and fails if either fails. `make bringup-fail` runs the code on a VCO table that no band can bring to the target and passes only when the run exits with the cal_fail code. `make check` runs both, so a bring-up that passes a bad loop fails CI as well as one that fails a good loop.

Every bring-up target first runs `python3 -m laoclockgen.provenance check` on the parameter set and stops with its message when the set was made from other blocks or benches than those in the tree. Set `BRINGUP_PARAMS=FILE` to run on another set, and `BRINGUP=FOLDER` to build elsewhere than `build/bringup/`.

## Parameter set

The model reads `sw/model_params_typical.txt`, the parameter set that the model bench measured at typical. Its `# sources` line holds the SHA-256 of the blocks, the prescaler's layout script and the benches that measured it (`laoclockgen/provenance.py` lists them), and `python3 -m laoclockgen.provenance hash` prints the hash of the tree as it is. To measure the set again, run the model bench at typical and write its set with `python3 benches/record.py sim OUT model typical LOG --bringup --name NAME`. The copy keeps the model bench's `# sources` line unchanged, and record.py refuses a parameter file without exactly one such line. The logic bench's sets in `tests/cases/` are written the same way without `--bringup`.

The table for `make bringup-fail` is generated into `build/bringup/model_params_unreachable.txt` by `sw/unreachable_params.py` and never committed. It scales every VCO frequency of the set by one factor, so that the highest frequency any band can reach in the model lies 5 % below the target at N = 31 (4.84375 GHz). That reach is bounded by the fastest point of the table times the largest rise over any band's curve, because the model gives a band with one point the shape of its nearest full band and holds every curve flat beyond its ends. For the typical set the factor is 0.8405.

## Steps

| Step | Registers | The step fails when |
|---|---|---|
| Reset | STATUS and CTRL are read | either reads other than 0 |
| Registers | WINDOWS = 0 (256 and 1024 cycles), RATE of the first N, both read back | a read-back differs |
| Lock from enable | CTRL = enable and start, then STATUS every 5 cycles, at most 2000 reads (128 us) | cal_fail is set with busy low, no lock within the reads, lock after 50 us, or STATUS other than lock and cal_done (busy aside) |
| Hold | STATUS every 5 cycles for 100 us, about 1560 reads | a read shows lock low or loss_of_lock set |
| Change of N, with calibration | RATE of the second N, then STATUS as above, then the hold | lock is still set 16 reads after the write, or any of the above |
| Change back, with stored codes | RATE of the first N, then the hold | as above, or band and pump code differ from those of that rate's calibration |
| Change again, with stored codes | RATE of the second N, then the hold | as above |

The 2000 reads cover the logic's two attempts with their 8 us lock waits, so a second failed attempt is reported as cal_fail and not as a timeout. When cal_done rises, the code prints the band, the pump code and KVCOUNT. Every read of BAND, PUMP and STATUS fails the step if a bit outside its field is set, and KVCOUNT must lie within 1 to 8191. Lock times run from the clk_logic cycle of the write to the first STATUS read that shows lock, so they can read up to one poll (64 ns) later than the model bench, which watches lock itself.

## Exit codes

The codes are `enum bringup_result` in `sw/bringup.h`. A failed step prints its message, writes 0 to CTRL and prints the code with its name.

| Code | Name | Meaning |
|---|---|---|
| 0 | BRINGUP_PASS | every step passed and the model raised no assertion |
| 2 | BRINGUP_USAGE | an unknown rate, or no rate given |
| 3 | BRINGUP_MODEL_STOPPED | the model ran out of events or finished before the code did (harness) |
| 10 | BRINGUP_REGISTER | a register read a wrong value: a bit outside its field, a read-back, STATUS in lock, lock still set after a change of N, KVCOUNT out of range, or stored codes that differ |
| 11 | BRINGUP_CAL_FAIL | the IP set cal_fail and ended busy |
| 12 | BRINGUP_LOCK_TIMEOUT | no lock within 50 us of the start or of a change of N |
| 13 | BRINGUP_LOST_LOCK | lock fell or loss_of_lock rose during a hold |
| 14 | BRINGUP_ASSERTIONS | every step passed, but the model raised assertions (harness) |

Code 1 is left to Verilator, which exits with it when the model stops itself, for example on a missing or garbled parameter file before the first step.

## Results

The runs below use the logic with the reach check after the trim, the lock-wait timeouts and the count's holding register, on the model at each parameter set. Each set was given a fresh `# sources` line for the run. In every run of the table, each of the four holds was polled for 100.03 us in 1563 reads without a loss, and the model raised no assertion.

| Set | Rate | Lock from enable | First change of N, with calibration | Change back and again | Record |
|---|---|---|---|---|---|
| Logic bench, typical | 9.6875 Gb/s | 35.52 us at N = 31 | 34.57 us to N = 32 | 1.75 us each | bringup_9p6875_typical_sets |
| Logic bench, typical | 10 Gb/s | 35.65 us at N = 32 | 33.87 us to N = 31 | 1.75 us each | bringup_10_typical_sets |
| Logic bench, slow | 9.6875 Gb/s | 35.26 us at N = 31 | 34.44 us to N = 32 | 1.75 us each | bringup_9p6875_slow_sets |
| Logic bench, slow | 10 Gb/s | 34.88 us at N = 32 | 34.25 us to N = 31 | 1.75 us each | bringup_10_slow_sets |
| Logic bench, fast | 9.6875 Gb/s | 35.58 us at N = 31 | 34.51 us to N = 32 | 1.75 us each | bringup_9p6875_fast_sets |
| Logic bench, fast | 10 Gb/s | 35.65 us at N = 32 | 34.64 us to N = 31 | 1.75 us each | bringup_10_fast_sets |
| Bring-up, typical | 10 Gb/s | 35.52 us at N = 32 | 34.19 us to N = 31 | 2.01 us each | bringup_10_hold |

Every lock and relock meets the specification's 50 us. The bands at N = 32 and N = 31 are 6 and 9 at typical, 8 and 11 at slow and 2 and 5 at fast on the logic bench's sets, with pump codes 6 to 8.

On the bring-up's own typical set, the cold start at N = 31 ends in cal_fail after 33.2 us on band 9, pump code 6 and KVCOUNT 26, with exit code 11 (record bringup_9p6875_hold). The same set calibrates N = 31 on band 8 when it starts from a lock at N = 32. The set was measured before the prescaler was redrawn and has no `# sources` line, so the bring-up targets refuse it until the model bench measures it again. On the table of `make bringup-fail`, the search ends on band 0 and the IP sets cal_fail after 16.45 us, and the run exits with code 11 (record bringup_unreachable).

The build took 29.2 CPU-seconds of user and 3.4 of system time, and each run 0.2 to 0.6 CPU-seconds. Verilator compiles the model's C++ at -O1 (OPT_FAST and OPT_GLOBAL) with two compiler processes, and `make model-verilator` does the same.
