# Logic benches

The loop logic is verified by two Icarus testbenches that run rtl/ unchanged around the real-number rings and feedback DAC of the loop model. The logic bench (tests/rtl/ustov_logic_tb.sv, with the DWA monitor in tests/rtl/ustov_dwa_monitor.sv) checks itself case by case against references that read only the logic's ports. The reset test (tests/rtl/ustov_reset_tb.sv) watches every output for an unknown value after the first reset edge. Both are compiled from the sources by scripts/rtl_bench.sh each time they run, so a patch to a copy of the logic reaches them without a build step.

## Running them

| Command | What it runs | Figure |
|---|---|---|
| `signoff sim signoff/ustov.toml logic --corner tt --out build/sim_logic` | the logic bench in the run folder | `failures`, row logic_bench (at most 0) |
| `signoff sim signoff/ustov.toml reset --corner tt --out build/sim_reset` | the reset test in the run folder | `unknown_outputs`, row logic_reset (at most 0) |
| `make test-rtl` | both, into build/rtl | fails unless both figures are 0 |
| `bash scripts/rtl_bench.sh logic\|reset DIR` | one of them into DIR, with its log in DIR/logic.log or DIR/reset.log | as above |

Both are command benches with `no_corners`, because no process corner bears on a logic simulation. The script exits non-zero, and prints no figure, when a source or tool is missing, the logic does not compile, the simulation ends with an error (the watchdog of either bench included) or the log does not end with its figure. A bench that runs to its end exits 0 whatever its figure, so that signoff judges the figure.

## Logic bench

Each case prints `pass` or `FAIL` with its name and the figures it read. The bench then lists every failing case by name on a `failing:` line and ends with `failures = N`. A case that fails stays in the bench as a listed miss.

| Group | Cases | What is checked | Review finding |
|---|---|---|---|
| Reset and loop | 4 | every flop unknown before the reset edge at 20.5 ns, then sel 8'h0f, code 4 and valid low; valid 16 samples after the release; mean code 5.25 at +50% FS | R14 |
| Stalled rings | 7 | VCO_p, VCO_n and both held still: valid drops within two samples, the error sits at its reset value, no valid code 4 is given while stalled, and valid returns 15 to 18 µs after the rings run again with the loop settled | C3, R21 |
| Overdrive reversal | 6 | +150% to −150% FS at K −40% and +50%: valid stays high over 100 samples and both overdrive codes end at the correct end (at least 6, at most 2) | C2, R21 |
| DAC selection of the whole channel | 4 | at every load the channel selects as many cells as the code, starting at the cell after the last selection, so the pointer advances by y each sample; every cell is used within one use of every other since reset; codes 0 to 8 all occur | |
| Ring edges | 5 | every edge of ph and qd of both rings changes one sampled bit and moves the decoded count by one quadrant; no output unknown after the first reset edge | R20 |
| DIN sweep | 17 | every DIN from 0.00 to 15.00 held four samples gives the right enables, S_b steps and remainders; the eigen rates never overlap | R2 |
| Integer loop | 10 | error register, DCO and differentiator match an integer loop code for code through ten patterns, −FS steps and ±150% FS at K −40% to +50% | R1, C2 |
| Coverage of the patterns | 8 | DCO word held at 0 and at 15.00, the error saturated at −32 and at +92, words with a fraction, quarter counts and an 8-bit error past their wrap, no running ring read as stalled | R1 |
| Readout on ring edges | 5 | samples 1 ps before, on and 1 ps after each edge at 1.35, 8 and 20.6 MHz and tap lags of 0.22 to 0.35 cycle read one side of the edge | R20 |
| DWA pointer on its own | 6 | reset selects cells 0 to 3; every pair of start cell and count 0 to 8 is loaded from a fixed pseudo-random sequence with skipped loads; each selection, the equal use of the cells and a reset in mid-run | |
| Two channels on one sequence generator | 11 | one ustov_seqgen drives two ustov_loop instances at +50% and −30% FS, released on different clk_m cycles: both read their mean codes (5.25 and 3.25); channel A reset alone at −62% FS reads 2.45 while channel B runs on with valid high; the DWA cases of both | |

The DWA cases take their expected selection from the code and a pointer kept by the monitor alone (cells pointer to pointer + code − 1, modulo 8), never from the logic's own pointer. Note that the mean codes cannot see a DWA fault, because the DAC model counts cells.

## Reset test

The test drives the channel as the cosimulation shim does. rst_n is high from time 0, so every flop stays unknown until the reset edge at 20 ns, and the rings start at 1 ns, so their counters see edges before any reset. From 1 ps after that edge, every change of the outputs and every clk_m edge checks the 13 output bits. The sequence is a run at +50% FS from the release at 1 µs, 5 samples of sleep, a 200 ns reset in mid-sample at −70% FS, and a reset with both rings stopped before they start again, 157.5 µs in all. The figure `unknown_outputs` is the number of output bits (sel[7:0], code[3:0] and valid) that were x or z at any of those checks. The test stops without a figure if it made fewer than 1,000 checks, or if fewer than 50 samples read a known code other than 4, the code of a loop whose rings stand still.

## Results

Both runs were made with `signoff sim` at tt on 2026-12-25 at 12:23 UTC on this logic. The CI run started at 13:57 UTC (`.ci/run` on a clean clone) printed the same figures, failures = 0 and unknown_outputs = 0.

| Row | Run folder | Figure | CPU time |
|---|---|---|---|
| logic_bench | build/sim_logic | failures = 0, 83 cases passed | 6.1 s (5.4 s for the bench alone) |
| logic_reset | build/sim_reset | unknown_outputs = 0, 5,274 checks | 1.2 s (0.5 s for the bench alone) |

The planted fault tests/faults/dwa_pointer_stuck.patch holds the DWA pointer still. Applied to a copy of the project and run with `signoff sim` at 12:23 UTC (run folder build/sim_logic_fault of that copy, 5.9 CPU s), it read `failures = 9`, and the row logic_bench was missed. The nine failing cases are the pointer and equal-use cases of the channel, of the DWA on its own (with its reset in mid-run) and of both channels on the shared sequence generator. Every other case passed.

## Tests of the benches

tests/test_rtl_benches.py runs both benches on patched copies of the logic. An unreset DWA selection must read exactly 8 unknown outputs and an unreset valid exactly 1, the stuck pointer exactly the nine DWA cases, and a watchdog stop, a syntax error, a missing source and bad arguments must each fail without a figure.
