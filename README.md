# sescan-rx

sescan-rx is a 1.6 Gb/s NRZ receiver lane for SKY130 at 1.8 V ±5 % from −40 to 95 °C. It takes the host-side electrical signal of an optical module from the pads to a 16-bit word at 100 MHz, recovers its clock with a half-rate bang-bang CDR and carries a fifth StrongARM slicer, with its own phase interpolator and threshold DAC, for a probabilistic eye scan that projects the lane's bit-error ratio.

The analog lane and the deserialiser exist as transistors. The logic (CDR loop filter, sequencer, PRBS checker, scan counters) and the bit-by-bit model do not exist yet, so the lane bench sets the CDR code at the eye centre of its first-cut pulse-response model and takes the trims from the slicer bench's search. Every part not built yet is listed in `signoff/pending`.

## 1. Block diagram

The lane is clocked at half rate from 800 MHz quadrature clocks. Every block below is a hand-written SPICE subcircuit on kit devices in `cells/`, and `cells/rx_lane.sp` joins them.

```
pad_p/n ─ rx_term ─ ctle_stage ─ ctle_stage ─┬─ strongarm d0 (ck_d)   ─┐
          (ESD, 100 Ω, vcm)   (ctle_en)       ├─ strongarm d1 (ckb_d)  ─┤
                                              ├─ strongarm e0 (ck_e)   ─┼─ deser ─ word[19:0], clk200
                                              ├─ strongarm e1 (ckb_e)  ─┤
                                              └─ strongarm s  (ck_s)   ─┘
ck_i, ck_q ─ iq_buf ×2 ─┬─ pi_slice d, pi_slice e    CDR interpolator (ck_d, ck_e)
                        └─ pi_slice s, pi_slice sq   scan interpolator (ck_s, ck_sq)
ibias ─ bias ─ vbn to every tail          th_dac ─ vth_p/n to strongarm s, vmid to the other four
```

## 2. Results

The figures below come from the `signoff run signoff/lane.toml` that `.ci/run` made on a clean clone of commit 632c79d (74 minutes on 8 cores; later commits change the documents, the eye plot and how the lane bench writes its supply lines, with the lane decks unchanged), on the schematic (kit devices with junction areas and estimated wire loads, nothing extracted). The model figures come from the first-cut pulse-response model that the lane bench builds at the same corner in the same run. The channel figures come from `make test`. The figures at every corner are in section 5, and every row not met is in `signoff/pending`.

| Figure | Value at tt | Source | Run |
|---|---|---|---|
| PRBS7 bit errors through channel and pads | 0 in 264 bits | schematic | lane |
| Scan slicer errors at offset 0 | 0 in 132 bits | schematic | lane |
| Eye at the slicer inputs, height and width | 313 mV, 0.901 UI | schematic | lane |
| Model eye against the transistor eye (height, width, centre) | 4.54 %, 1.24 %, 5.5 ps | model and schematic | lane |
| CDR code chosen at the model's eye centre | 47 (7.2 ps from the centre) | model | lane |
| Lane supply current, energy per bit | 11.7 mA, 13.2 pJ/bit | schematic | lane |
| Channel loss at 800 MHz, pulse against FFT of S21 | 13.99 dB, 0.001 % | channel model | `channel/check_channel.py` |
| Differential return loss, 10 MHz to 800 MHz | 28.0 dB | schematic | frontend |
| CTLE peaking, both stages, five slicers as load | 16.1 dB | schematic | ctle |
| Interpolator INL, backward steps | 4.71 deg, 0 | schematic | pi |
| Slicer aperture delay | 35.7 ps | schematic | resolve (in the lane bench) |
| Slicer trim range and largest step | 57.6 mV, 1.85 mV | schematic | slicer |
| Worst residual and untrimmed offset, 16 mismatch samples | 0.75 mV, 29.75 mV | schematic | slicer |

The transistor and model eyes at tt from that run are drawn in `doc/plots/eye_tt.png`, and the channel's loss in `doc/plots/channel_loss.png`.

## 3. Use

Two commands on a fresh machine with the tools below on the path:

```
make lane      # the transistor lane at the typical corner, with its figures
make check     # builds from source, runs the tests and signoff run on every configuration
```

`make bench BENCH=pi CORNER=ss` runs one block bench at one corner, and `make plots` redraws the plots in `doc/plots/` (it needs matplotlib). A whole `make check` takes about 74 minutes on 8 cores, most of it in the lane, interpolator and slicer mismatch benches; `make lane` takes about 40 minutes. ngspice holds about 3.2 GB for a deck of the whole lane, so the lane bench runs at most four such decks at once over all corners, two of them kept for ff, and starts one only while 5.8 GB of memory is free. The lane picks its CDR code from every fourth code of the interpolator bench's sweep and takes its pulse response from a deck of the front end and the five clocked slicers. After a failed sign-off run, `make check` prints the items that failed outside `signoff/pending` and the verdict line again.

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, CMake with a C++17 compiler, Python 3 with NumPy, and `signoff`, the sign-off tool of this workplace. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which `make check` prints.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf subcircuits, one block a file, and the lane's flat top level `rx_lane.sp` with its front end `rx_front.sp` |
| `channel/` | the host channel's RLGC model and its pulse-against-S21 check |
| `benches/` | ngspice testbenches of every block, and `lane.py`, the transistor lane |
| `model/` | C++ measurement library (eye, bit comparison, pulse model, scan statistics) with its tests |
| `signoff/` | the locked limits, the lane's configuration and the pending list |
| `doc/` | design review findings, design failures, timing notes and plots |
| `tests/cases/` | inputs that the tests use |

## 5. Figures at every corner

The figures below come from the same sign-off run as those of section 2 (commit 632c79d), on the schematic. Rows marked unmet are listed in `signoff/pending` with their attempts.

| Row or figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 errors, bits compared (lane) | 0, at least 254 | 0 in 264 | 0 in 266 | 0 in 268 |
| Scan slicer errors at offset 0 (lane) | 0 | 0 in 132 | 0 in 132 | 0 in 134 |
| Eye height and width at the slicer inputs (lane) | 120 mV, 0.55 UI at ss | 313 mV, 0.901 UI | 543 mV, 0.878 UI | 208 mV, 0.912 UI |
| Model eye errors: height, width, centre (lane) | 20 %, 20 %, 20 ps | 4.54 %, 1.24 %, 5.5 ps | 3.71 %, 1.64 %, 6.5 ps | 4.12 %, 2.63 %, 5.5 ps |
| Energy per bit (lane, stretch) | 10 pJ/bit | 13.2 pJ/bit | 11.8 pJ/bit | 14.5 pJ/bit |
| Residual offset after trim, worst of 16 samples (slicer) | 12 mV | 0.75 mV | 0.65 mV | 0.85 mV |
| Untrimmed offset, worst of 16 samples (slicer) | reported | 29.75 mV | 28.75 mV | 30.25 mV |
| Trim range, smaller side (slicer) | at least 40 mV | 57.6 mV | 48.6 mV | 67.4 mV |
| Largest trim step (slicer) | 2 mV | 1.85 mV | 1.40 mV | 2.17 mV, unmet |
| Decision time for 20 mV (resolve) | 450 ps at ss | | 345 ps | |
| Interpolator INL, backward steps (pi) | 15 deg, 0 | 4.71, 0 | 5.88, 0 | 4.88, 0 |
| Interpolator duty cycle, quadrature error (pi) | 45 to 55 %, 10 deg | 47.6 %, 4.8 | 53.1 %, 6.7 | 48.8 %, 3.4 |
| CTLE peaking, output common mode (ctle) | 12 dB, 1.05 to 1.35 V | 16.1 dB, 1.208 V | 15.1 dB, 1.059 V | 13.5 dB, 1.378 V, unmet |
| Return loss, 10 MHz to 800 MHz (frontend) | reported | 28.0 dB | 20.8 dB | 21.0 dB |
| DAC mid level, backward steps (dac) | 1.05 to 1.35 V, 0 | 1.200 V, 0 | 1.142 V, 0 | 1.258 V, 0 |
| DAC threshold range at the slicer input (dac) | reported | 291 mV | 224 mV | 377 mV |

Rows with no bench yet (the model's jitter tolerance and scan sigma, the logic's bench and reset test, the flow's routing and slack) are listed in `signoff/pending`.
