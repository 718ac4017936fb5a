# sescan measurement library

## 1. Design

The measurement library turns simulator waveforms, bit streams and scan counts into the figures that the lane script and the link model report. It is C++17 on the standard library alone, in namespace `sescan`, built as the static library `sescan_measure_lib` and wrapped by the command-line tool `sescan_measure`. Every reader rejects a missing, empty or garbled file with an `sescan::InputError` whose message names the file and line, and the tool then exits non-zero without printing any figure.

The library is built and tested as follows.

```
cmake -S model -B build/model
cmake --build build/model -j 4
ctest --test-dir build/model --output-on-failure
```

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

## 3. Eye measurement

The waveform between the window limits is resampled on 1 ps bins, with unit interval n starting at t0 + n·UI. Each sample is assigned to the bit cell whose centre is nearest, and a cell is a one or a zero either by the waveform at the eye centre (decision-directed) or by the sent bits. For every phase bin the opening is the lowest sample of the ones minus the highest sample of the zeros. The eye centre starts at the phase furthest from the threshold on average and is moved to the middle of the longest open span until it no longer changes.

The figures are defined in the next table.

| Figure | Unit | Definition |
|---|---|---|
| eye_height_mv | mV | largest opening over all phase bins, 0 when closed |
| eye_width_ui | UI | longest circular run of bins with positive opening, 0 when closed |
| eye_centre_ps | ps | middle of that run, from t0, modulo the UI |
| eye_latency_ui | UI | with bits: the cell centred in unit interval n carries sent bit n − latency |

When sent bits are given without a latency, the latency is found by comparing the decision-directed bits with the sent ones, and every latency up to `max_latency_ui` is tried if that eye is closed. The threshold only affects decisions, never the opening. A decision-directed eye always keeps a sliver of opening at its own decision phase, so one narrower than 0.01 UI is reported closed. A closed eye reports height 0, width 0 and the phase of the least negative opening as its centre. With a given latency, the eye centre should sit away from the UI boundary, because the cell numbering follows the unit interval that holds the centre.

## 4. Pulse model

The model waveform is v(t) = v0 + Σ b_k·(p(t − t_first − k·UI + t_start) − baseline) on a 1 ps grid from t_first to the end of the last bit's response. Here t_start is the launch of the single 1 on the pulse file's own time axis, and t_first is the launch of bit 0 in the result. The baseline is read from the pulse at t_start unless given, and v0 defaults to it. Outside its file the pulse is taken as settled and adds nothing.

## 5. Scan statistics

A scan offset's time is the mean, weighted by words, of scan(c + offset) − cdr(c) over the CDR codes c visited during its count, both phases coming from measured tables. Tables are unwrapped so that every step lies within half a period of zero and must then span exactly one period (1250 ps for 64 codes). The CDF seen/total is sorted in time, made monotonic by pooling adjacent violators weighted by their totals, and read by linear interpolation. The robust mean is Q1 + (Q3 − Q1)/2 and the robust sigma is (Q3 − Q1)/1.35, after A thesis on an embedded probabilistic test instrument in IBM 130 nm CMOS, Section 1.3, Eqs. 1.6 and 1.7.

The BER at a sampling phase t between two edges is

BER(t) = ρ·[Q((t − μ_left)/σ_left) + Q((μ_right − t)/σ_right)],

where Q is the Gaussian tail and ρ the transition density (0.5 by default). With ρ = 0.5 and equal sigmas this is Eq. 1.11 of the same thesis (Section 1.3.2).

## 6. Command-line tool

Each subcommand prints `name = number` lines and nothing else on stdout. Times are in seconds except where the option name says ps. The subcommands are listed in the next table.

| Usage | Figures |
|---|---|
| `eye WAVE --ui S --t0 S --from S --to S [--bits FILE] [--latency-ui N] [--max-latency-ui N] [--threshold V] [--bin S] [--pair N] [--opening FILE]` | eye_height_mv, eye_width_ui, eye_centre_ps, eye_cells, eye_latency_ui (with bits) |
| `compare --sent FILE --got FILE [--stride N] [--min-latency N] [--max-latency N] [--skip N] [--invert]` | errors, bits, latency, inverted (with --invert) |
| `superpose --pulse WAVE --bits FILE --ui S --t-start S --out FILE [--t-first S] [--v0 V] [--baseline V] [--step S] [--pair N]` | superpose_bits, superpose_samples |
| `scan --table FILE --counts FILE [--cdr-table FILE] [--codes N] [--period-ps PS] [--column N] [--cdr-code N]` | mean_ps, sigma_ps, q1_ps, q2_ps, q3_ps |
| `ber --mu-left T --sigma-left T --mu-right T --sigma-right T --t T [--density D]` | ber |

In `compare`, received bit j is matched with sent bit stride·j − latency, so with `--stride 2` the latency also gives the slicer's bit parity. Latencies whose overlap is under half of the best overlap are not considered. `scan` uses the scan table for the CDR as well when `--cdr-table` is not given, and the defaults are 64 codes over 1250 ps. `--opening` writes the opening per bin as `phase_ps opening_mv`.

## 7. Input files

Blank lines and lines starting with `#` are skipped in every format. The formats are listed in the next table.

| File | Rows | Rejected |
|---|---|---|
| waveform | ngspice wrdata, `t v` or `t v1 t v2 ...` | non-numeric or non-finite field, ragged row, time running backwards, fewer than 2 rows |
| bits | one bit per line, or strings of 0 and 1 | any other character, no bit |
| phase table | `code phase_ps [more columns]` | missing or repeated code, code out of range, table not spanning one period |
| scan counts | `offset seen total [code:words ...]` | seen outside 0 to total, total not positive, repeated offset or code, malformed pair |

## 8. Tests

The tests are registered with ctest and are listed in the next table. Input files live in `tests/cases/model/`.

| Test | Known answer and what it catches |
|---|---|
| waveform | two-vector wrdata file, interpolation at a repeated time point, garbled, empty, missing, ragged, backwards and non-finite files |
| bits | latency 3 and 41 with two errors, half-rate stream on both parities, inversion only when allowed, a short error-free overlap that must not win, skipped start-up bits |
| eye | NRZ with 200 ps ramps and ±50 ps alternating edge jitter: 400 mV, 0.84 UI, centre 412.5 ps, latency 3; a wrong latency, inverted data and noise give a closed eye; a weak one and a weak zero in both orders give 170 mV; the centre wraps at t0 + 500 ps |
| pulse_model | levels of a cursor and post-cursor pulse for 1-after-0 and 0-after-1, baseline at launch, and the superposed PRBS7 eye of 300 mV, 0.96 UI, centre 175 ps |
| scan_statistics | unwrapped tables, a hand-computed offset time with moving CDR codes, design review case R3 (sigma 50 ± 3 ps through a ±4 degree sine-INL table, visibly wrong in nominal codes, both INL signs), parked and drifting CDR codes, pooled counting noise, BER from tabulated Q values with unequal sigmas in both orders, and the thesis example of Section 6.3.6 |
| tool_* | the tool's figures on case files, and a non-zero exit with no figure on every bad input |

The thesis example (Section 6.3.6, Eq. 6.6) uses edges at 0 and 34.9 ns, a sigma of 524 ps and a strobe 2 ns after the first edge. The library gives 3.38·10⁻⁵ against the printed 3.45·10⁻⁵, which is within the rounding of the thesis's sigma (5.4 degrees), and the test allows 3 %.
