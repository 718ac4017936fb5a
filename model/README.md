# sescan measurement library and link model

## 1. Design

The measurement library turns simulator waveforms, bit streams and scan counts into the figures that the lane script and the link model report. It is C++17 on the standard library alone, in namespace `sescan`, built as the static library `sescan_measure_lib` and wrapped by the command-line tool `sescan_measure`. Every reader rejects a missing, empty or garbled file with an `sescan::InputError` whose message names the file and line, and the tool then exits non-zero without printing any figure.

The link model is a bit-by-bit simulator of the lane around the logic. The analog side (`sescan_link_lib`) superposes the step response of channel and front end at the slicer inputs, samples it with the five slicers at the instants that the measured interpolator tables give, and forms the deserialiser's 20-bit word. The logic in `rtl/` is compiled by Verilator into `sescan_logic_lib`, clocked once a word and fed back into the slicers. The tool `sescan_model` runs training, jitter tolerance, time scans, the DAC's reach and a speed check on it. The model is described in Sections 6 to 8. The same lane and logic, fed from a waveform instead of the pulse, are built as the shared library `sescan_rx.so`, the lane's IBIS-AMI receiver model (Section 12).

Everything is built and tested as follows. Verilator 5 is taken from PATH. Without `rtl/`, the configuration stops with an error unless `-DSESCAN_LOGIC=OFF` is given, which builds the measurement library and the analog side only.

```
cmake -S model -B build/model
cmake --build build/model -j 2
ctest --test-dir build/model --output-on-failure
cmake --build build/model --target model_rate
```

The last line prints the speed of the model with the logic on the hand-made lane of `tests/cases/model/lane.param`.

## 2. Functions

The public headers are listed below with their main entry points.

| Header | Entry points | Purpose |
|---|---|---|
| `sescan/waveform.hpp` | `read_waveform`, `write_waveform`, `value_at`, `resample` | ngspice wrdata input (column pair selectable), linear interpolation |
| `sescan/bits.hpp` | `read_bits`, `compare_bits` | bit files, error count with latency, stride and polarity search |
| `sescan/eye.hpp` | `measure_eye` | eye height, width, centre and latency of a differential waveform |
| `sescan/pulse_model.hpp` | `superpose` | linear model waveform from a single-bit response |
| `sescan/phase_table.hpp` | `PhaseTable`, `read_phase_table` | measured interpolator phase against code |
| `sescan/scan_statistics.hpp` | `read_scan_counts`, `offset_time_ps`, `edge_cdf`, `cdf_quantile`, `robust_statistics`, `ber_projection` | edge CDF, quartiles, robust mean and sigma, projected BER |
| `sescan/text_input.hpp` | `InputError`, `read_text_lines` | strict line reader shared by every file format |
| `sescan/parameters.hpp` | `ParameterFile` | key = value file with typed reads and unknown-key check |
| `sescan/link_signal.hpp` | `Random`, `Prbs`, `Source`, `StepResponse`, `SlicerInput` | seeded source with SJ, RJ and frequency offset, voltage at the slicer inputs |
| `sescan/lane_codes.hpp` | `pi_encode`, `pi_decode`, `trim_encode`, `trim_decode`, `scan_select` | control words between logic and lane |
| `sescan/lane_model.hpp` | `read_lane_parameters`, `Lane`, `SlicerWaveform` | slicer instants, thresholds, noise, word, data check, zero crossings, decisions on an outside waveform |
| `sescan/link.hpp` | `Link` | the lane closed around the Verilated `sescan_logic`, register access |
| `sescan/link_figures.hpp` | `jitter_summary`, `worst_sigma_error_pct` | worst cases over runs |

## 3. Eye measurement

The waveform between the window limits is resampled on 1 ps bins, with unit interval n starting at t0 + n·UI. Each sample is assigned to the bit cell whose centre is nearest, and a cell is a one or a zero either by the waveform at the eye centre (decision-directed) or by the sent bits. For every phase bin the opening is the lowest sample of the ones minus the highest sample of the zeros. The eye centre starts at the phase furthest from the threshold on average and is moved to the middle of the longest open span until it no longer changes.

The figures are defined in the next table.

| Figure | Unit | Definition |
|---|---|---|
| eye_height_mv | mV | largest opening over all phase bins, 0 when closed |
| eye_width_ui | UI | longest circular run of bins with positive opening, 0 when closed |
| eye_centre_ps | ps | middle of that run, from t0, modulo the UI |
| eye_latency_ui | UI | with bits: the cell centred in unit interval n carries sent bit n − latency |

When sent bits are given without a latency, the latency is found by comparing the decision-directed bits with the sent ones, and every latency up to `max_latency_ui` is tried if that eye is closed. The threshold only affects decisions, never the opening. A decision-directed eye always keeps a sliver of opening at its own decision phase, so one narrower than 0.01 UI is reported closed. A closed eye reports height 0, width 0 and the phase of the least negative opening as its centre. An eye open at every phase (a pulse without ISI or jitter) is centred half a UI from its narrowest bin. With a given latency, the eye centre should sit away from the UI boundary, because the cell numbering follows the unit interval that holds the centre.

## 4. Pulse model

The model waveform is v(t) = v0 + Σ b_k·(p(t − t_first − k·UI + t_start) − baseline) on a 1 ps grid from t_first to the end of the last bit's response. Here t_start is the launch of the single 1 on the pulse file's own time axis, and t_first is the launch of bit 0 in the result. The baseline is read from the pulse at t_start unless given, and v0 defaults to it. Outside its file the pulse is taken as settled and adds nothing.

## 5. Scan statistics

A scan offset's time is the mean, weighted by words, of scan(c + offset) − cdr(c) over the CDR codes c visited during its count, both phases coming from measured tables. Tables are unwrapped so that every step lies within half a period of zero and must then span exactly one period (1250 ps for 64 codes). The CDF seen/total is sorted in time, made monotonic by pooling adjacent violators weighted by their totals, and read by linear interpolation. The robust mean is Q1 + (Q3 − Q1)/2 and the robust sigma is (Q3 − Q1)/1.35, after A thesis on an embedded probabilistic test instrument in IBM 130 nm CMOS, Section 1.3, Eqs. 1.6 and 1.7.

The BER at a sampling phase t between two edges is

BER(t) = ρ·[Q((t − μ_left)/σ_left) + Q((μ_right − t)/σ_right)],

where Q is the Gaussian tail and ρ the transition density (0.5 by default). With ρ = 0.5 and equal sigmas this is Eq. 1.11 of the same thesis (Section 1.3.2).

## 6. Link model

### 6.1 Source and slicer input

Bit n of a PRBS7 (x⁷ + x⁶ + 1) or PRBS31 (x³¹ + x²⁸ + 1) pattern starts at

e_n = d + n·T_s + (J_pp·UI/2)·sin(2π·f_sj·(d + n·T_s)) + σ_rj·UI·g_n,  T_s = UI / (1 + ppm·10⁻⁶),

where d is `source_delay_ps`, J_pp the sinusoidal jitter in UIpp, σ_rj the random jitter in UI rms and g_n a seeded unit Gaussian. A positive ppm makes the source faster than the lane's clocks. All jitter is applied to the source, against ideal 800 MHz clocks whose ck_i rising crossings fall at m·T, T = 1250 ps.

The step response is built once from the single-bit response p of the pulse file, launched at t_start on its own axis:

s(τ) = Σ_{k≥0} [p(t_start + τ − k·UI) − p(t_start)],

tabulated on a 1 ps grid from the pulse's first moving sample to one UI past its end, where it is held at its mean over that last UI, s_∞. The differential voltage at the slicer inputs is

v(t) = v_rest − s_∞/2 + Σ_n (b_n − b_{n−1})·s(t − e_n),  b_{−1} = 0,

with v_rest = p(t_start). A long run of ones therefore sits s_∞/2 above v_rest and a long run of zeros s_∞/2 below it, as a DC-balanced pattern does through the AC coupling. A transition whose step has come within 0.01 % of its largest excursion of s_∞ is folded into a settled level, so each instant sums only the transitions of the last few UI. A decision goes further. Beyond a cut where the residual s − s_∞ keeps within 0.5 % of the largest excursion (its peak plus its total variation), the strictly alternating older steps add s_∞ times their count modulo 2, and their residuals, paired, add no more than that bound. Their residuals are summed only for a decision that lies closer to its level than the bound, so every decision is exact. Each edge moves on its own, so a bit's width changes with the jitter of both its edges.

### 6.2 Slicers

Cycle m of the lane's clocks samples at the instants below, where c is the CDR code, x = (scan code − c) mod 64, φ are the rows of the measured interpolator table and a_k the slicer's aperture delay. Each table value is moved by whole periods to lie within half a period of its nominal place after φ_d_ck(c), and c is followed across the wrap from 63 to 0, so the clocks slip by whole periods without losing or repeating a cycle.

| Slicer | Stream k | Instant | Nominal place |
|---|---|---|---|
| d0 | 0 | m·T + φ_d_ck(c) + a_d0 | 0 |
| d1 | 1 | m·T + φ_d_ckb(c) + a_d1 | T/2 |
| e0 | 2 | m·T + φ_e_ck(c) + a_e0 | T/4 |
| e1 | 3 | m·T + φ_e_ckb(c) + a_e1 | 3T/4 |
| s | 4 | m·T + φ_s_ck(c + x) + a_s | x·T/64 |

Slicer k decides q = 1 when v(t) + σ_n·g > θ_k, with a fresh unit Gaussian g per decision and

θ_k = θ_k,0 + Δθ(trim_k) (+ θ_dac(dac_code) for s).

Here θ_k,0 is the slicer's untrimmed threshold, the input at which its ones count is one half, and Δθ is the trim sweep less its value at code 0, so a positive code raises the threshold. With ctle_en low, v(t) is taken as zero. With scan_en low, the scan slicer is not clocked and repeats its last decision.

### 6.3 Deserialiser and logic

One frame is four cycles. Bit 4k + j of its word is stream k in cycle j, with j = 0 the oldest. The logic is clocked once a frame on clk200. Frame f is sampled with the controls that the logic drove after its edge f − 1, and edge f captures the word of frame f − 1, because the hold registers load about five quarters of a period after their frame ends and clk200 captures them 7 T after the frame starts. Edge f falls 3 T into frame f, so a control that the lane would apply to the last cycle of that frame is applied one frame later in the model, which lengthens the loop's latency by up to 1.25 ns. The controls are decoded from the logic's output pins as the lane sees them.

| Pins | Decoded to |
|---|---|
| pi_cdr_w, pi_cdr_sgn_i, pi_cdr_sgn_q | CDR code 0 to 63 (the word must be a thermometer) |
| pi_scan_w, pi_scan_sgn_i, pi_scan_sgn_q | scan code 0 to 63 |
| trim_tp_n, trim_tn_n, bits 7k to 7k + 6 | trim code of slicer k: enabled tp weights less enabled tn weights (1, 2, 4, 8, 16, 16, 16) |
| dac_code, ctle_en, scan_en | as they are |
| scan_sel | compared with the deserialiser's rule for the offset. Words whose sel differs while scan_en is high are counted but sampled as usual. |

Registers are written and read on clk100 edges while the lane keeps running.

### 6.4 Figures

A data decision at instant t is compared with the sent bit whose eye centre lies nearest, n = round((t − c_e − d − SJ(t − c_e))/T_s), where c_e is the delay from a bit's launch to its eye centre, taken from a PRBS7 eye of the pulse (Section 3). Its phase error is t − c_e − e_n without the RJ term. The zero-crossing histogram holds, for every transition, the time at which v(t) crosses zero, found by bisection to within 0.01 ps and placed in ps after the ck_d edge (φ_d_ck(c), without aperture) of the cycle that holds it. Crossings in the first half period are the edges between a d0 and a d1 bit, which the time scan measures at offsets below 32.

## 7. Parameter file

The model reads one parameter file of `key = value` lines. Text after `#` is a comment, every key must appear once, and a missing, repeated, unknown or garbled key stops the tool with the file and line. File names are taken relative to the parameter file. The keys are listed in the next table.

| Key | Value | Source at the corner |
|---|---|---|
| `ui_ps` | 625 | fixed |
| `pulse_file` | ngspice wrdata, time in s and the differential voltage at the slicer inputs in V | lane bench's pulse deck (`pulse.txt`) |
| `pulse_start_ps` | launch of the single 1 on the pulse file's axis | the pulse deck's bit edge |
| `source_delay_ps` | launch of bit 0 after a ck_i rising crossing | the lane deck's data start less its clock start |
| `phase_table_file` | rows `code d_ck d_ckb e_ck e_ckb s_ck s_ckb [more]`, ps after the ck_i rising crossing, modulo 1250, all 64 codes | the interpolator table of both pairs (`pi_table.txt`) |
| `aperture_ps` | five numbers, d0 d1 e0 e1 s | slicer or resolve bench |
| `untrimmed_mv` | five numbers, each slicer's threshold at trim code 0 | slicer bench (`trim_codes.txt`, column 2) |
| `trim_table_file` | rows `code threshold_mv` for codes −63 to 63 | slicer bench (`trim_sweep.txt`) |
| `trim_step_mv` | threshold change per trim code, in place of the table | |
| `dac_table_file` | rows `code threshold_mv` for codes 0 to 127, at the slicer input | DAC bench |
| `dac_step_mv` | threshold change per DAC code about code 64, in place of the table | |
| `noise_mv_rms` | input-referred noise of every slicer | a .noise run of the slicer |

Every edge of the interpolator table must lie within 45 degrees of its nominal place after d_ck at the same code (d_ckb half a period, e_ck a quarter, e_ckb three quarters, s_ck none), which catches swapped columns. Exactly one of `trim_table_file` and `trim_step_mv`, and one of `dac_table_file` and `dac_step_mv`, must be given. The trim sweep gives the shape of the trim characteristic, which is applied to each slicer's own untrimmed threshold. The hand-made lane in `tests/cases/model/lane.param` is an example.

## 8. Command-line tools

### 8.1 sescan_measure

Each subcommand prints `name = number` lines and nothing else on stdout. Times are in seconds except where the option name says ps. The subcommands are listed in the next table.

| Usage | Figures |
|---|---|
| `eye WAVE --ui S --t0 S --from S --to S [--bits FILE] [--latency-ui N] [--max-latency-ui N] [--threshold V] [--bin S] [--pair N] [--opening FILE]` | eye_height_mv, eye_width_ui, eye_centre_ps, eye_cells, eye_latency_ui (with bits) |
| `compare --sent FILE --got FILE [--stride N] [--min-latency N] [--max-latency N] [--skip N] [--invert]` | errors, bits, latency, inverted (with --invert) |
| `superpose --pulse WAVE --bits FILE --ui S --t-start S --out FILE [--t-first S] [--v0 V] [--baseline V] [--step S] [--pair N]` | superpose_bits, superpose_samples |
| `scan --table FILE --counts FILE [--cdr-table FILE] [--codes N] [--period-ps PS] [--column N] [--cdr-column N] [--cdr-code N]` | mean_ps, sigma_ps, q1_ps, q2_ps, q3_ps |
| `ber --mu-left T --sigma-left T --mu-right T --sigma-right T --t T [--density D]` | ber |

In `compare`, received bit j is matched with sent bit stride·j − latency, so with `--stride 2` the latency also gives the slicer's bit parity. Latencies whose overlap is under half of the best overlap are not considered. `scan` uses the scan table for the CDR as well when `--cdr-table` is not given, and the defaults are 64 codes over 1250 ps. Every column of a phase table must lie within 45 degrees of its nominal place after column 1, as in the parameter file, and a count's CDR code must lie in 0 to 63. An error is one line on stderr that begins with `error:`. `--opening` writes the opening per bin as `phase_ps opening_mv`.

### 8.2 sescan_model

Every subcommand takes the parameter file first and prints `name = number` lines once all of its runs have finished. Seeds are fixed (`--seed`, default 1), and every run is limited by counts of cycles or bits. A lane that does not reach the sequencer's run phase within 400,000 clk200 cycles stops the tool with the phase and the fail cause from the status register. The subcommands are listed in the next table.

| Usage | Stimulus | Figures |
|---|---|---|
| `train P [--trace FILE] [--seed N] [--pattern 7\|31] [--ppm X] [--sj-uipp X] [--sj-mhz X] [--rj-ui X] [--delay-ps X]` | none unless given | trim_d0 … trim_s, cdr_code, cdr_code_mean, cdr_code_rms, cdr_phase_error_mean_ps, lock_ns, train_errors, train_bits, eye_centre_delay_ps |
| `jtol P [--seed N] [--pattern 7\|31] [--bits N] [--sj-uipp X] [--sj-mhz X]` | SJ of 0.5 UIpp at 1 MHz unless given, 0.02 UI rms RJ, at +200 and at −200 ppm | per run (jtol_plus_, jtol_minus_): errors, bits, peak, mean and rms phase error in UI, drift_code_per_word, logic_prbs_errors, logic_prbs_bits, logic_prbs_unchecked_bits; then jtol_sj_uipp, jtol_sj_mhz, jtol_errors, jtol_bits, jtol_peak_phase_error_ui |
| `scan P [--seed N] [--pattern 7\|31] [--window-log2 N]` | 0.08 UI rms RJ, CDR parked at codes 0, 8, 48 and 56 at 0 ppm, loop running at +200 and −200 ppm | per run: sigma_ps, histogram_sigma_ps, sigma_error_pct, mean_ps, histogram_mean_ps, transitions, select_mismatch_words; then scan_nominal_sigma_error_pct, scan_sigma_error_pct |
| `amplitude P [--seed N] [--pattern 7\|31] [--window-log2 N]` | none | amplitude_ones_mv, amplitude_zeros_mv, model_ones_mv, model_zeros_mv, amplitude_error_mv |
| `dac_reach P` | none | dac_reach_up_mv, dac_reach_down_mv, eye_long_run_mv, dac_reach_margin_mv |
| `rate P [--bits N] [--seed N]` | none | rate_bits, rate_seconds, rate_bits_per_second |

`train` resets the logic, whose sequencer then runs calibration and lock on its own, and stops at the run phase. It then follows the loop for 1024 words (clk100), and `cdr_code` is the mean of the unwrapped code over them, rounded and taken modulo 64. `--trace` writes a row every word through training and the 1024 words after it: `time_ns phase cdr_code trim_d0 trim_d1 trim_e0 trim_e1 trim_s`, with the sequencer phase as the logic numbers it (1 calibration, 2 lock, 4 run, 5 fail).

`jtol` trains under the full stimulus, lets the loop run for 20,000 cycles (100 µs), clears the logic's PRBS counters and then compares d0 and d1 decisions with the sent bits until each run holds `--bits` of them (10⁶ by default). Each run's error count is the larger of the lane's own check and the logic's PRBS checker, whose count takes in the bits it left unchecked beyond an allowance of 256, because the lane's check takes the sent bit nearest each decision and cannot see a slip by a whole UI. `jtol_errors` is the sum of both runs and `jtol_bits` the smaller count. `make jtol` sweeps the tolerance curve at tt, ss and ff (the jitter tolerance note). The phase error is that of Section 6.4, and its peak includes the loop's static offset from the eye centre. `drift_code_per_word` is the mean slope of the CDR code over the count, which must be −0.1024 at +200 ppm and +0.1024 at −200 ppm. A run of 10⁶ bits without error bounds the error ratio only as an estimate, for the noise of the parameter file and the jitter above.

`scan` trains, then parks or settles the loop. For a parked run the source's delay puts the eye centre at the d0 sample of that code, the code is loaded and the loop held in one write of the CdrCode register (HOLD, bit 15), so the edge sits at scan codes 16, 24, 0 and 8, at the start and the middle of a quadrant. The scan is requested through the Control register and each offset from 1 to 31 is counted for 2^N words (N = 12 by default) with a settle of 4 words. Each offset's count line is made from register reads alone: the start code, the seven code-histogram bins relative to it and the excursion registers, each outer bin spread evenly from 3 codes out to the excursion's extreme, and the counts are read through `edge_cdf` and `robust_statistics` with the s_ck table as scan table and the d_ck table as CDR table. The histogram sigma is the standard deviation of the zero crossings between d0 and d1 bits over the same runs. `scan_sigma_error_pct` is the largest magnitude of 100·(scan − histogram)/histogram over the six runs. `scan_nominal_sigma_error_pct` reads the same counts in nominal codes.

`amplitude` trains, requests a scan and runs the logic's amplitude scan (offset 0) at DAC codes chosen by bisection, 2^N words each (N = 10 by default). The ones level is the threshold, read from the DAC table, at which half of the ones read as zero, and the zeros level the one at which half of the zeros read as one, interpolated linearly between the two codes either side. They are compared with the model's own levels: the input at which half of the noise-free voltages at the scan slicer's instants, sorted by the sent bit and each with the slicer's Gaussian noise, read above it. A plain median of the noise-free voltages is not used, because a PRBS puts almost exactly half of the ones on each of two levels, and the median then jumps between them on a few samples. The model's DAC settles at once.

`dac_reach` gives the DAC's reach on each side of code 64 at the slicer input, and its margin as the smaller reach less the eye's long-run level s_∞/2.

`rate` trains without jitter and then times the model with the logic over `--bits` bits (4·10⁶ by default) in processor time.

## 9. Input files

Blank lines and lines starting with `#` are skipped in every format. The formats are listed in the next table.

| File | Rows | Rejected |
|---|---|---|
| waveform | ngspice wrdata, `t v` or `t v1 t v2 ...` | non-numeric or non-finite field, ragged row, time running backwards, fewer than 2 rows |
| bits | one bit per line, or strings of 0 and 1 | any other character, no bit |
| phase table | `code phase_ps [more columns]` | missing or repeated code, code out of range, table not spanning one period |
| scan counts | `offset seen total [code:words ...]` | seen outside 0 to total, total not positive, repeated offset or code, malformed pair |
| parameter file | `key = value` (Section 7) | missing, repeated, unknown or valueless key, wrong count of numbers, garbled number, both or neither of a table and its step |
| trim and DAC tables | `code threshold_mv` | code missing, repeated or out of range, other than two columns |

## 10. Tests

The tests are registered with ctest and are listed in the next table. Input files live in `tests/cases/model/`.

| Test | Known answer and what it catches |
|---|---|
| waveform | two-vector wrdata file, interpolation at a repeated time point, garbled, empty, missing, ragged, backwards and non-finite files |
| bits | latency 3 and 41 with two errors, half-rate stream on both parities, inversion only when allowed, a short error-free overlap that must not win, skipped start-up bits |
| eye | NRZ with 200 ps ramps and ±50 ps alternating edge jitter: 400 mV, 0.84 UI, centre 412.5 ps, latency 3; a wrong latency, inverted data and noise give a closed eye; a weak one and a weak zero in both orders give 170 mV; the centre wraps at t0 + 500 ps; an eye open at every phase is centred half a UI from its crossing |
| pulse_model | levels of a cursor and post-cursor pulse for 1-after-0 and 0-after-1, baseline at launch, and the superposed PRBS7 eye of 300 mV, 0.96 UI, centre 175 ps |
| scan_statistics | unwrapped tables, a hand-computed offset time with moving CDR codes, design review case R3 (sigma 50 ± 3 ps through a ±4 degree sine-INL table, visibly wrong in nominal codes, both INL signs), parked and drifting CDR codes, pooled counting noise, BER from tabulated Q values with unequal sigmas in both orders, and the thesis example of Section 6.3.6 |
| tool_* | the tool's figures on case files, and a non-zero exit with no figure on every bad input |
| parameters | the hand-made lane's keys and tables; a missing key, a garbled number, a short list, an unknown key, both trim keys, a missing table file, an interpolator table with swapped e columns, a missing parameter file and a file that is not key = value each fail with their message |
| lane_codes | interpolator words of codes 20, 37 and 49 and the round trip of all 64; the words that make a quadrant-boundary phase; a non-thermometer word fails; trim lines of 37, −20, 0 and 63 and the round trip of −63 to 63; both sides enabled give the net code; the scan_sel rule at 12/13 and 43/44 |
| link_signal | PRBS7 balance and period, PRBS31 balance, bad order or seed; +200 and −200 ppm after 10⁶ bits (124.975 ns early, 125.025 ns late); 0.5 UIpp SJ at 1 MHz peaks at 156.25 ps a quarter cycle in; 0.05 UI rms RJ gives 31.25 ± 0.5 ps; a one-UI square pulse gives a 200 mV step, levels of rest ± 100 mV and survives folding; on the hand-made pulse the slicer input agrees with `superpose` of the same bits within 0.05 mV, and 160,000 decisions at levels from 0.005 to 75 mV either side of the voltage agree with the full sum |
| lane_model | clean one-UI pulse: eye centre 832.5 ps after launch; instants of all five slicers with different apertures, and across the code wrap; 0 errors at the centre code with the mean phase error of the code, a peak phase error equal to the offset for a code early and a code late of the centre, a quarter of the bits wrong when sampled on the crossing; a positive trim lowers the ones count, untrimmed thresholds of either sign and the trims that cancel them, the DAC's sign, Q(1) ones for 2 mV over 2 mV rms noise, the held scan slicer, the word's bit order and a scan_sel mismatch; zero crossings with 0.05 UI rms RJ give 31.25 ± 1.5 ps and the expected mean in both groups; a square wave from outside the model gives word 0x00f0f, is asked at the slicers' own instants, and a 15-code trim on d0 turns its ones to zeros |
| link_figures | error sums, smallest bit count and largest peak of two jitter runs in both orders; the worst scan sigma error of either sign in both orders |
| link | the logic's Id register; the decoded CDR code follows the logic's own code through training; trims read back from the registers equal the decoded lines and cancel each untrimmed threshold within a step; a held loop parks the clocks at a loaded code |
| model_* | `sescan_model` on the hand-made lane: trims −10, 7, −4, 12 or 13, −17 and CDR code 57 from its thresholds and eye centre; the DAC's reach from a step and from a table; jitter tolerance without errors over 10⁵ bits a run with the drift's sign at ±200 ppm, and the logic's PRBS7 and PRBS31 checkers without errors on the same bits; a short scan within 10 %; scanned levels within 4 mV of the model's; calibration failing on an e1 threshold of −95 mV, reported with its slicer; a non-zero exit with no figure on every bad input |
| ami | `sescan_rx.so` through pyibisami on the host channel at tt, ss and ff (Section 12.5); 16 bad parameter strings, a bad corner and an unknown parameter each fail AMI_Init with their message |

The thesis example (Section 6.3.6, Eq. 6.6) uses edges at 0 and 34.9 ns, a sigma of 524 ps and a strobe 2 ns after the first edge. The library gives 3.38·10⁻⁵ against the printed 3.45·10⁻⁵, which is within the rounding of the thesis's sigma (5.4 degrees), and the test allows 3 %.

## 11. Figures on the hand-made lane

The hand-made lane in `tests/cases/model/lane.param` is not a measured corner. Its pulse is the difference of two 320 mV steps one UI apart with 150 ps erf edges and a 20 %, 500 ps slow tail, its interpolator table carries a ±4 degree sine INL in every quadrant, and its slicers have 1 mV rms noise. The figures below were printed by `sescan_model` with the default seed on it, with the logic of `rtl/` as it stood when this section was written.

| Subcommand | Figure | Value |
|---|---|---|
| train | trim codes d0, d1, e0, e1, s | −10, 7, −4, 13, −17 |
| train | cdr_code (mean over 1024 words, rms) | 57 (57.09, 0.70 code) |
| train | lock_ns | 14165 |
| jtol | errors, bits a run | 0 in 1,000,000 at +200 ppm, 0 in 1,000,000 at −200 ppm |
| jtol | logic's PRBS checker over the same runs | 0 errors in 1,000,016 bits each |
| jtol | peak and rms phase error | 0.171 UI and 0.045 UI (worst run) |
| jtol | drift_code_per_word | −0.1024 at +200 ppm, +0.1024 at −200 ppm |
| scan | scan_sigma_error_pct (six runs) | 2.28 |
| scan | scan_nominal_sigma_error_pct | 13.5 |
| scan | histogram sigma, parked and at ±200 ppm | 50.6 to 50.7 ps, 53.4 to 53.5 ps |
| amplitude | amplitude_error_mv | 2.32 |
| dac_reach | dac_reach_margin_mv | 92 |
| rate | rate_bits_per_second | 2.7·10⁶ to 3.5·10⁶ (processor time, shared machine) |

The jitter-tolerance runs estimate an error ratio below 10⁻⁶ only for the noise and jitter listed, and say nothing about a corner until the parameter file comes from that corner's benches. The rate falls with the length of the pulse's settling, because every instant sums the transitions whose step has not yet settled.

## 12. IBIS-AMI model

`sescan_rx.so` and its parameter file `sescan_rx.ami` form the lane's IBIS-AMI receiver model, from the pads to the slicer decisions. `AMI_Init` passes every row of the impulse matrix through the CTLE of the chosen corner and returns it in place, so a statistical simulation sees the equalised channel (`Init_Returns_Impulse` is True). `AMI_GetWave` filters each block of the waveform with the same CTLE and returns the equalised waveform in place. It samples that waveform with the lane's data and edge slicers at the instants that the CDR code gives, forms each 20-bit word as the deserialiser does (Section 6.3) and clocks the Verilated logic once a word, whose CDR loop then moves the code. The recovered clock comes back in `clock_times`. The model is built from the same `Lane` and `Link` classes as the link model, with the lane's decisions taken from the waveform through `SlicerWaveform` in place of its source and pulse.

The CTLE is referred to the voltage at the pads. The pads' capacitance, the ESD diodes and the 100 Ω termination to 2/3 of VDD load the channel and are the analog part of the IBIS model, `ibis/sescan_rx.ibs`, whose [Algorithmic Model] names this library and its parameter file.

### 12.1 CTLE

The CTLE's response is measured by `benches/ami_ctle.sp`, the CTLE bench's circuit (rx_term, both stages and five slicers in precharge as load) with the lane's estimated routing of `cells/rx_front.sp`. Its AC run gives H(f) = v(slicer inputs)/v(pads) from 0 to 40 GHz in 5 MHz steps. `make ami-tables` runs it through `signoff sim sweeps/ami_ctle.toml ami_ctle --corner tt,ss,ff`, so the kit's corner is applied, and then `model/ami/ctle_tables.py` turns each corner's H into a step response by an inverse FFT on a 1 ps grid, with a raised-cosine taper from 20 to 40 GHz. The step from 0 to 4 ns on a 2 ps grid is written to `model/ami/ctle_tables.inc`, which is compiled into the library, so the library reads no file at run time. At a sample interval Δt the CTLE is the filter h_k = s(k·Δt) − s((k − 1)·Δt), k ≥ 0, and the step is held at its 4 ns value beyond the table.

The tables committed were made by `python3 model/ami/ctle_tables.py` (the command of `make ami-tables`) at commit 6d81f15, on the schematic with the extracted slicer, and their figures are listed below.

| Corner | DC gain | Peaking at 800 MHz | Step peak | Step at 4 ns | Step before 0 (taper) |
|---|---|---|---|---|---|
| tt | 0.8502 (−1.41 dB) | 15.62 dB | 4.659 at 153 ps | 0.8591 | 0.009 |
| ss | 0.8820 (−1.08 dB) | 17.04 dB | 4.762 at 207 ps | 0.8855 | 0.003 |
| ff | 0.8293 (−1.62 dB) | 13.03 dB | 4.357 at 112 ps | 0.8475 | 0.018 |

The step at 4 ns lies 0.4 % (ss) to 2.2 % (ff) above the DC gain. The rest settles over some 100 ns and is left out of the table. Its cause in the circuit has not been traced.

### 12.2 CDR and clock times

The lane runs with the nominal interpolator (code c puts d0 at c·T/64 after the ck_i crossing, T = 1250 ps), zero apertures, thresholds and noise, and trims at 0. `AMI_Init` resets the logic, loads CDR_CODE with `cdr_code_start` and writes START with SKIP_CAL, so the sequencer goes straight to LOCK and then RUN. Calibration is skipped because it needs the transistor lane. Time 0 of the waveform, its first sample in the first `AMI_GetWave` call, is placed on the ck_i crossing at which these register writes end.

A frame is run once the waveform covers the latest instant it can sample, which is 33 codes beyond the present code plus 4.5 clock periods. The clock times therefore lag the waveform by up to about 6 ns and come out in later calls. Each call returns at most one clock time per UI of its block, followed by −1, and keeps the rest for the next call. Between calls the model keeps the CTLE's last inputs, the equalised samples back to the next frame's start, the lane's clocks and the logic.

Each clock time is a data decision instant (d0 or d1) less half a UI, in seconds from time 0. With the nominal interpolator it is the instant of the edge slicer before that decision (e1 or e0). A tool that samples the returned waveform at clock time + UI/2, as the IBIS-AMI convention has it, therefore samples it where the lane's data slicers decide.

### 12.3 Parameters

The parameters of `model/ami/sescan_rx.ami` are listed in the next table.

| Parameter | Usage | Type | Value or range | Default | Meaning |
|---|---|---|---|---|---|
| AMI_Version | Info | String | "7.1" | | version of the AMI parameter file |
| Init_Returns_Impulse | Info | Boolean | True | | `AMI_Init` returns the impulse matrix through the CTLE |
| GetWave_Exists | Info | Boolean | True | | `AMI_GetWave` applies the CTLE and returns the recovered clock |
| Ignore_Bits | Info | Integer | 16000 | | bits before the CDR has locked |
| Max_Init_Aggressors | Info | Integer | 64 | | crosstalk rows passed through the CTLE |
| corner | In | String | tt, ss, ff | tt | corner whose CTLE response is used |
| cdr_code_start | In | Integer | 0 to 63 | 0 | CDR code at the start |
| phase | Out | Integer | 0 to 5 | | sequencer phase (2 LOCK, 4 RUN, 5 FAIL) after the last call |
| locked | Out | Integer | 0, 1 | | the logic's lock detector after the last call |
| cdr_code | Out | Integer | 0 to 63 | | CDR code after the last call |
| bits | Out | Integer | | | data decisions made so far |

`bit_time` must be 625 ps within 1000 ppm and `sample_interval` must lie above 0 and at most UI/8; a sample interval that does not divide the UI is allowed. `AMI_Init` returns 0 with a message naming the fault for a null, empty or garbled parameter string, an unknown or repeated parameter, a bad value, a bit time or sample interval out of range, or a missing impulse matrix. The memory handle is still returned, so `AMI_Close` frees it as after a success. `AMI_GetWave` after a failed `AMI_Init` returns 0 with `(error "...")` in its output parameters, and leaves the waveform untouched.

### 12.4 Use

`make ami` builds `build/model/sescan_rx.so` and copies `sescan_rx.ami` beside it. The library is loaded with pyibisami as follows.

```python
from ctypes import c_double
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer

params = AMIParamConfigurator(open("build/model/sescan_rx.ami").read()).input_ami_params
params["corner"] = "ss"
model = AMIModel("build/model/sescan_rx.so")
model.initialize(AMIModelInitializer(params, channel_response=impulse, row_size=len(impulse),
                                     sample_interval=c_double(625e-12 / 32), bit_time=c_double(625e-12)))
wave, clock_times, parameters_out = model.getWave(block, bits_per_call=125)
```

Note that pyibisami's `getWave` appends the whole clock buffer of every call it makes, terminator and unused entries included, so a caller that needs the clock times passes one block per `getWave` call and reads each call's clock times up to its −1, as the test does.

### 12.5 Test and figures

The ctest `ami` (`model/tests/test_ami.py`, run by `make test`) takes the host channel's SDD21 from an ngspice AC run through `channel/check_channel.py`'s own functions and turns it into an impulse response of 1024 samples at UI/32 (19.53125 ps). It sends 24,000 bits of PRBS7, 0.6 V peak to peak at the channel input with 100 ps ramps, through that response and through `AMI_GetWave` in calls of 125 bits, at tt, ss and ff from CDR code 0. The reference is the pulse model of Section 4: one bit of the same stimulus through the impulse that `AMI_Init` returned (channel and CTLE), superposed over the same bits by `sescan_measure superpose`. Both eyes are measured by `sescan_measure eye` over the last 8000 bits with the sent bits. The checks at each corner and their bounds are listed in the next table.

| Check | Bound |
|---|---|
| phase 4 and locked 1 after the last call, lock first seen before bit 16,000 (Ignore_Bits) | |
| mean period of the last 8000 clock times | 625 ps ± 0.1 ps |
| eye height of the returned waveform against the pulse model's | ± 2 % |
| eye width against the pulse model's | ± 0.02 UI |
| opening at the recovered decision phase (circular mean of clock time + UI/2) against the pulse model's opening at the same offset from its eye centre | ± 2 % |
| decision phase from the eye centre | 0.1 UI |

The test compares the time-domain path of `AMI_GetWave` (the CTLE filtered block by block with its state carried across calls, the sampling, the logic and the clock convention) with the statistical path of `AMI_Init` and the link model's pulse superposition. It does not compare the CTLE with the transistors, which the tables take from the bench directly, nor the eye with the transistor lane. The same test gives 16 bad parameter strings to `AMI_Init` through ctypes and a bad corner and an unknown parameter through pyibisami, and each must fail with its message.

The figures below were printed by `ctest --test-dir build/model -R ami -V` at commit 497a5aa. They come from the AMI model with the CTLE tables of Section 12.1.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock seen by bit, final phase, CDR code | 8375, RUN, 53 | 8375, RUN, 57 | 8375, RUN, 51 |
| mean clock period less 625 ps, rms of single periods | −0.002 ps, 3.07 ps | 0.000 ps, 3.28 ps | 0.000 ps, 3.34 ps |
| eye height and width, AMI model | 330.9 mV, 0.877 UI | 354.6 mV, 0.827 UI | 278.1 mV, 0.915 UI |
| eye height and width, pulse model | 330.9 mV, 0.877 UI | 354.6 mV, 0.829 UI | 278.3 mV, 0.915 UI |
| decision phase from the eye centre | +4.4 ps | +12.6 ps | +1.0 ps |
| opening at the decision, AMI model and pulse model | 323.9, 324.3 mV | 352.7, 352.7 mV | 266.4, 266.6 mV |

The lock is seen at the end of the call in which it is declared, so 8375 bits bound it from above. The test takes 13.6 s of wall time and 13.6 s of CPU time (12.4 s user, 1.2 s system). A run by hand outside CI at tt from code 21, with 30 samples a UI and calls of 7 bits, locked by bit 8246 at code 20: a half-rate bang-bang loop has two stable codes half a clock period (32 codes) apart, here about 20 and 53.

### 12.6 Channel for board teams

`channel/host_channel.s4p` holds the host channel as a single-ended four-port of 50 Ω (ports 1 in_p, 2 in_n, 3 out_p, 4 out_n) at 400 points from 25 MHz to 10 GHz. `make touchstone` writes it with `channel/touchstone.py` from one ngspice AC run of `channel/host_channel.sp`, with one copy of the channel for each driven port and every other port ended in 50 Ω. The two legs are uncoupled lines, so every term between a p and an n port is zero. The script checks the SDD21 loss at 800 MHz from the four-port (13.9946 dB) against the channel check's own (13.9947 dB) within 0.01 dB, which catches a swapped port. The file committed was written at commit 8189927. The differential return loss at 800 MHz read from it with scikit-rf is 29.5 dB.
