# sescan-rx

sescan-rx is a 1.6 Gb/s NRZ receiver lane for SKY130 at 1.8 V ±5 % from −40 to 95 °C. It takes the host-side electrical signal of an optical module from the pads to a 16-bit word at 100 MHz, recovers its clock with a half-rate bang-bang CDR and carries a fifth StrongARM slicer, with its own phase interpolator and threshold DAC, for a probabilistic eye scan that projects the lane's bit-error ratio.

The analog lane and the deserialiser exist as transistors, and the logic (capture and gearbox, CDR loop filter, calibration, sequencer, PRBS checker, scan controller and registers) as SystemVerilog. The bit-by-bit link model runs the Verilated logic closed around the lane's blocks as measured at each corner, and the transistor lane runs with the trims and CDR code that the logic found on it. The data slicer is drawn in Magic, and every bench simulates its extraction in place of its schematic. The logic is placed and routed by the kit's stock OpenROAD flow, the pads have an IBIS receiver model whose [Algorithmic Model] is the link model built as an AMI library, and the datasheet (`doc/datasheet.rst`) reports every row from a named sign-off run. Every row not met is listed in `signoff/pending`.

## 1. Block diagram

The lane is clocked at half rate from 800 MHz quadrature clocks. Every analog block below is a hand-written SPICE subcircuit on kit devices in `cells/`, and `cells/rx_lane.sp` joins them. The logic is in `rtl/`, one module a file.

```
pad_p/n ─ rx_term ─ ctle_stage ─ ctle_stage ─┬─ strongarm d0 (ck_d)   ─┐
          (ESD, 100 Ω, vcm)   (ctle_en)       ├─ strongarm d1 (ckb_d)  ─┤
                                              ├─ strongarm e0 (ck_e)   ─┼─ deser ─ word[19:0], clk200 ─ sescan_logic ─ data_word[15:0], clk100
                                              ├─ strongarm e1 (ckb_e)  ─┤                                (capture, gearbox, CDR filter, calibration,
                                              └─ strongarm s  (ck_s)   ─┘                                 sequencer, PRBS, scan, registers)
ck_i, ck_q ─┬─ iq_buf ×2 ─ pi_slice d, pi_slice e    CDR interpolator on vbn (ck_d, ck_e)
            └─ iq_buf ×2 ─ pi_slice s, pi_slice sq   scan interpolator and its buffers on vbs, enabled by scan_en (ck_s, ck_sq)
ibias ─ bias ─ vbn, vbs, vbr (CTLE tails and DAC replica)     th_dac on vbr ─ vth_p/n to strongarm s, vmid to the other four
sescan_logic ─ pi_cdr_w/sgn, pi_scan_w/sgn, trim_tp_n/tn_n (active low), dac_code, ctle_en, scan_en, scan_sel ─ lane
```

The logic's ports, registers and sequences are described in `doc/logic.rst`, the link model's equations and its AMI library in `model/README.md`, the IBIS model in `ibis/README.md` and the logic's flow in `doc/flow.rst`.

## 2. Results

The figures below come from the `signoff run signoff/lane.toml` that `.ci/run` made on a clean clone of commit de0ce65 (52 minutes on 8 cores). Two clean-clone runs of commit 48be0b2, after the stand-in slicer offsets left the lane's top level, gave the same figure for every row: `doc/datasheet_figures.rst`, regenerated from the second of them, differs from that of de0ce65 only in the commit and the folder names. Every block is simulated from its schematic (kit devices with junction areas and estimated wire loads) except the data slicer, which every bench simulates from its extracted layout (Magic, capacitance only, fingers merged by `scripts/merge_fingers.py`); the table names this source as extracted slicer. Model figures come from the link model fitted to the block benches of the same corner in the same run; a zero error count on the model is an estimate for the noise and jitter that it assumes. The flow figures come from the routed logic of the same run. The channel, IBIS and AMI figures come from `make test` and the targets that write those files. The figures at every corner are in section 5 and in the datasheet, those at the crossed corners (on the schematic slicer, before the present quadrature buffers and CTLE) in `doc/crossed.rst`, and every row not met is in `signoff/pending`.

The rows and figures at the typical corner are listed in the next table.

| Figure | Value at tt | Source | Bench |
|---|---|---|---|
| PRBS7 bit errors through channel and pads | 0 in 270 bits | schematic, extracted slicer | lane |
| Scan slicer errors at offset 0, scan path on | 0 in 79 bits | schematic, extracted slicer | lane |
| Eye at the slicer inputs, height and width | 329 mV, 0.872 UI | schematic, extracted slicer | lane |
| Model eye against the transistor eye (height, width, centre) | 2.86 %, 0.00 %, 7.0 ps | model and transistors | lane |
| CDR code from the logic on the model (mean over 1024 words) | 56, 13.5 ps from the model's eye centre | model | lane |
| Trims from the logic's calibration on the model, d0 d1 e0 e1 s, with the fixed offsets below | 11, −7, 14, −11, −5 | model | lane |
| Worst slicer residual with those trims, read on the slicer bench | 1.55 mV | extracted slicer | lane |
| Supply current and energy per bit, mission mode (scan_en low) | 8.48 mA, 9.54 pJ/bit | schematic, extracted slicer | lane |
| Supply current and energy per bit, scan running | 12.63 mA, 14.21 pJ/bit | schematic, extracted slicer | lane |
| Jitter tolerance: errors in 10^6 bits at +200 and at -200 ppm (estimate) | 0 and 0, peak phase error 0.20 UI | model | model |
| Scan robust sigma against the zero-crossing sigma, worst of six runs, from register reads | 3.0 % | model | model |
| DAC reach beyond the eye's long-run level | 222 mV | model | model |
| Logic bench failures in 17 cases, unknown outputs after reset | 0, 0 | logic on the model, Icarus | logic |
| Logic routed by the OpenROAD flow: violations, setup and hold slack slow, fast | 0; 0.061, 0.503; 1.361, 0.163 ns | logic, sky130hd | flow |
| Channel loss at 800 MHz, pulse against FFT of S21 | 13.99 dB, 0.001 % | channel model | `channel/check_channel.py` |
| Differential return loss, 10 MHz to 800 MHz | 27.8 dB | schematic | frontend |
| IBIS C_comp and differential termination | 315.8 fF, 100.0 Ω | schematic | `make ibis` |
| AMI model's eye against the link model's pulse superposition, PRBS7 through the channel | 330.9 mV, 0.877 UI against 330.9 mV, 0.877 UI | AMI and link model | ctest `ami` |
| CTLE peaking and output common mode, five slicers as load | 16.3 dB, 1.212 V | schematic | ctle |
| Interpolator INL, backward steps, quadrature error | 3.76 deg, 0, 1.07 deg | schematic | pi |
| Slicer trim range and largest step, hysteresis | 52.3 mV, 1.4 mV, 0 mV | extracted slicer | slicer |
| Worst residual and untrimmed offset, 16 mismatch samples | 0.6 mV, 21.25 mV | extracted slicer | slicer |
| Slicer decision time for 20 mV, slicer alone, and its area | 332.3 ps, 3168 um2 | extracted slicer | strongarm |
| Deserialiser setup and hold margins, word and scan errors | 288 ps, 123 ps, 0, 0 | schematic, extracted slicer | deser |

The transistor and model eyes at tt from that run are drawn in `doc/plots/eye_tt.png`, the training of the logic on the model in `doc/plots/training_tt.png`, the bathtub projected from the model's time scan in `doc/plots/bathtub_tt.png` (all three redrawn by `make plots` from that run), the channel's loss in `doc/plots/channel_loss.png`, and the drawn slicer in `doc/plots/strongarm_layout.png`.

The data slicer (`layout/strongarm.tcl`, 40.4 um by 78.4 um) is drawn from Magic's device generators: the trim varactor rows packed by size under the core and mirrored on the two drain nodes, the input pair in an ABBA row and the threshold pair in a CDDC row with dummies at the row ends under a grounded shield, the cross-coupled pairs point-symmetric, the clock trunk midway between the two sides, and the 14 line decoupling MIMs in two columns beside them. It passes DRC in the kit's KLayout deck and Magic's full rules and LVS (71 devices, 23 ports) in `signoff/strongarm.toml`, which signs it off alone with the row decision_time (332.3, 436.7 and 257.6 ps at tt, ss and ff against 450). The couplings between its core nets match those of their mirrors within 0.03 fF, while the capacitance to the rails still differs by up to 0.44 fF between in_p and in_n and 0.21 fF between ro_p and ro_n. The failures met while drawing it and putting it back into the lane are in section 8 of `doc/failures.rst` and section 9 of `doc/notes_slicer.rst`, and the design review's findings D1 to D6 in `doc/design_review.rst`.

The logic (11,862 cells after synthesis) is placed and routed by OpenROAD-flow-scripts on sky130hd through `flow/run.sh`, at the kit's slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, −40 °C) Liberty with a 5 % early and late derate and the word's input delays from the deserialiser bench. It routes with no violation in 136,536 um2 of cells (18,014 instances with taps and fillers, 42.9 % utilisation, 6.88 mW at the flow's default activity) and meets setup and hold at both corners, with 0.061 ns of setup slack left at the slow corner on the gearbox's net vote. Setup at the slow corner was met on the ninth attempt, after the scan's per-word counts and the calibration's count compares were registered a word ahead. The attempts and the flow's processor time by stage are in `doc/flow.rst`.

Mission-mode energy is 9.54 pJ/bit at tt, 8.02 at ss and 11.13 at ff, where the stretch row of 10 pJ/bit is still missed. It fell from 10.45 to 8.78 pJ/bit at tt when the quadrature buffers were run at half current and the CTLE tails cut from 20 to 16 units, and rose again with the scan pair's dummy slicer load and the converters' second stage of the design review's findings M2 to M4, which brought the quadrature error to 1.07 deg at tt. The current of every block and the attempts are in `doc/notes_energy.rst`.

The five slicers are simulated with fixed input offsets of +8.4 mV (d0), −6.1 mV (d1), +11.3 mV (e0), −9.7 mV (e1) and −4.6 mV (s), stand-ins for one mismatch sample of both signs and inside the trim range, so that the logic's calibration on the model trains codes other than zero and the transistor lane runs with them. They are stimuli of the benches, set in `benches/slicer_offsets.sp`, and the lane's top level holds none of them: its five slicers take sl_p directly. Each is a source in series with its slicer's positive input in the slicer bench's nominal run (its mismatch samples carry their own offsets instead) and in the lane bench's pulse and noise decks. The lane bench's lane deck simulates a copy of `cells/rx_lane.sp` that `benches/lane.py` writes into its run folder, with each slicer's positive input moved onto its own net behind its source and every element in the top level's order. The lane bench then reads each slicer's threshold with the logic's codes on the slicer bench (row trained_residual). The five sources stood in `cells/rx_lane.sp` itself before commit 65ec271. A `signoff sim signoff/lane.toml lane --corner tt` run of that commit printed the same figures as the same run of the commit before the change, 9a9f69d (trims 11, −7, 14, −11 and −5, 0 errors in 270 bits, 329 mV and 0.872 UI, 9.54 pJ/bit), apart from its CPU time, and wrote the same eye and word waveforms byte for byte. `make test` fails on any source, switch or other ideal element in `cells/` and the files that it includes, and `make extracted` on one in the extracted slicer (`scripts/check_netlists.py`).

The pads have an IBIS receiver model, `ibis/sescan_rx.ibs`, whose C_comp and clamp curves are ngspice sweeps of the front end at tt, ss and ff, with the 100 Ω termination carried in the GND clamp tables. Its [Algorithmic Model] is the link model built as the AMI library `sescan_rx.so`, whose GetWave runs the CTLE of the chosen corner and the Verilated CDR on the waveform it is given. The library's parameters, clock convention and test are in section 12 of `model/README.md`, and the host channel is supplied as `channel/host_channel.s4p`.

Four faults are planted in copies of the project by the sign-off runs, each a slip that a designer could make: a misplaced decimal point in the threshold DAC's ladder unit, which the model bench's DAC-reach row catches; a dropped digit in the CTLE's degeneration capacitor, which the CTLE peaking row catches; a slip in the logic's trim thermometer, which the logic bench catches; and a via stack of the small trim varactors' gate contacts typed from metal2 to metal2, which leaves their gates off the drain nodes and which LVS catches. All four were caught in the run above.

## 3. Use

Two commands on a fresh machine with the tools below on the path:

```
make lane      # the transistor lane at the typical corner, with its figures
make check     # builds from source, runs the tests and signoff run on every configuration
```

`make bench BENCH=pi CORNER=ss` runs one bench at one corner, `make logic` runs the logic bench and the reset test, `make model-rate` prints the link model's speed with the logic on one core (about 2.5 million bits a second in the last run, processor time on a loaded machine), and `make plots RUN=build/signoff/lane/spec` redraws the plots in `doc/plots/` (it needs matplotlib). `make layout` draws the data slicer with Magic into `build/layout/strongarm.gds` and redraws `doc/plots/strongarm_layout.png`. `make extracted` then writes the netlist that the lane's benches simulate, `build/layout/strongarm.spice`: Magic's extraction through `signoff extract`, with the fingers of each device merged and the shorted dummies dropped by `scripts/merge_fingers.py` (every capacitor is kept; a search run of the slicer bench took a fifth less CPU time). `make check` runs both first. The sweeps outside CI are `make pi-spacing` (ck to ckb spacing over 16 mismatch samples), `make deser-sweep` (all 64 scan offsets through the deserialiser) and `make crossed` (each block's shortest bench and the model bench at six crossed corners of process, supply, temperature and passives, from `sweeps/crossed.toml`); their results are recorded in the interpolator notes, the deserialiser timing note and `doc/crossed.rst`.

The views for board teams and integrators are made by their own targets. `make flow` runs the logic through OpenROAD-flow-scripts into `build/flow` and prints the flow's figures (`flow/run.sh`, about 15 minutes on four cores). `make ibis` sweeps the front end at tt, ss and ff and rewrites `ibis/sescan_rx.ibs`, `make ami` builds `build/model/sescan_rx.so` with `sescan_rx.ami` beside it, `make ami-tables` rewrites the AMI model's CTLE tables from the ami_ctle bench, and `make touchstone` rewrites the channel's Touchstone file, `channel/host_channel.s4p`. `make datasheet RUN=build/signoff/lane/spec COMMIT=HASH` regenerates the datasheet's figures (`doc/datasheet_figures.rst`) from a sign-off run's folders. `make test` checks `cells/` for sources, switches and other ideal elements, checks the IBIS file against a fresh sweep, runs the AMI library through pyibis-ami on the host channel, and runs the datasheet generator's own cases.

The lane and model benches share one script, `benches/lane.py`. At each corner it measures the blocks (interpolator table of both pairs, slicer aperture, untrimmed thresholds and trim step, DAC step, single-bit response of channel and front end, and the front end's noise), writes the link model's parameter file and runs the model. As bench model it prints the jitter-tolerance, scan and DAC-reach figures. As bench lane it trains the logic on the model, takes its trims and its mean CDR code over 1024 words after lock, and runs one transient of the whole transistor lane: 290 PRBS7 bits with the scan path on for the first 180 and off for the rest, so that the supply current is measured in both modes.

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, CMake with a C++17 compiler, Verilator 5, Icarus Verilog, Magic, OpenROAD with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, GNU time, Python 3 with NumPy, pyibis-ami (which `.ci/run` installs from PyPI) and KLayout's Python module, and `signoff`, the sign-off tool of this workplace. scikit-rf and matplotlib are needed only by `make touchstone` and `make plots`. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which `make check` prints. After a failed sign-off run, `make check` prints the items that failed outside `signoff/pending` and the verdict line again.

## 4. Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| `cells/` | leaf subcircuits, one block a file, and the lane's flat top level `rx_lane.sp` with its front end `rx_front.sp` |
| `channel/` | the host channel's RLGC model, its pulse-against-S21 check and its Touchstone file |
| `benches/` | ngspice testbenches of every block, and `lane.py`, the lane and model benches |
| `layout/` | the Magic script that draws the data slicer from the kit's device generators |
| `flow/` | the OpenROAD-flow-scripts configuration, constraints and run script of the logic |
| `ibis/` | the IBIS receiver model, its generator and its check |
| `rtl/` | the lane logic in SystemVerilog |
| `tb/` | the logic bench around the link model, the Icarus reset test and the logic's unit test |
| `model/` | C++ measurement library, link model around the Verilated logic, the AMI library (`model/ami/`), and their tests |
| `signoff/` | the locked limits, the lane's and the drawn slicer's configurations and the pending list |
| `sweeps/` | configurations of the sweeps that run outside CI |
| `doc/` | datasheet, logic, flow, design review findings, design failures and block notes, timing notes and plots |
| `tests/` | inputs that the tests use (`cases/`) and the planted faults (`faults/`) |

## 5. Figures at every corner

The figures below come from the same sign-off run as those of section 2 (commit de0ce65), on the schematic with the extracted data slicer unless marked model. Rows marked unmet are listed in `signoff/pending` with their attempts, or are stretch rows.

| Row or figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 errors, bits compared (lane) | 0, at least 254 | 0 in 270 | 0 in 273 | 0 in 274 |
| Scan slicer errors at offset 0 (lane) | 0 | 0 in 79 | 0 in 76 | 0 in 77 |
| Trims from the logic d0 d1 e0 e1 s; worst residual with them (lane) | 12 mV | 11 −7 14 −11 −5; 1.55 mV | 12 −8 15 −12 −6; 1.75 mV | 10 −6 13 −10 −5; 2.05 mV |
| Eye height and width at the slicer inputs (lane) | 120 mV, 0.55 UI at ss | 329 mV, 0.872 UI | 390 mV, 0.821 UI | 251 mV, 0.907 UI |
| Model eye errors: height, width, centre (lane) | 20 %, 20 %, 20 ps | 2.86 %, 0.00 %, 7.0 ps | 4.50 %, 0.97 %, 10.5 ps | 3.62 %, 0.53 %, 4.5 ps |
| CDR code from the logic, its miss of the model's eye centre (lane, model) | reported | 56, 13.5 ps | 16, 6.3 ps | 63, 7.9 ps |
| Energy per bit, mission mode (lane, stretch) | 10 pJ/bit | 9.54 | 8.02 | 11.13, unmet |
| Energy per bit, scan running (lane) | reported | 14.21 | 12.11 | 16.31 |
| Jitter tolerance errors in 10^6 bits a run, estimate (model) | 0 | 0 | 0 | 0 |
| Peak CDR phase error in the jitter runs (model) | reported | 0.199 UI | 0.213 UI | 0.215 UI |
| Scan sigma error, worst of six runs (model) | 20 % | 2.97 % | 2.53 % | 6.55 % |
| DAC reach beyond the eye's long-run level (model) | at least 0 | 222 mV | 165 mV | 287 mV |
| Residual offset after trim, worst of 16 samples (slicer) | 12 mV | 0.6 mV | 0.6 mV | 0.6 mV |
| Untrimmed offset, worst of 16 samples (slicer) | reported | 21.25 mV | 21.25 mV | 20.75 mV |
| Trim range, smaller side; largest step (slicer) | at least 40 mV; 2 mV | 52.3 mV; 1.4 mV | 47.7 mV; 1.2 mV | 57.8 mV; 1.6 mV |
| Slicer hysteresis, flip up against flip down (slicer) | 0.5 mV | 0 mV | 0 mV | 0 mV |
| Trim drive check, kit inverter against 1 kohm: offset, step (slicer, stretch) | 0.5 mV | 0.1, 0.2 mV | 0.1, 0.2 mV | 0.1, 0.2 mV |
| Decision time for 20 mV, lane's common mode (resolve) | 450 ps at ss | | 431.8 ps | |
| Decision time for 20 mV, slicer alone (strongarm) | 450 ps | 332.3 ps | 436.7 ps | 257.6 ps |
| Interpolator INL, backward steps (pi) | 15 deg, 0 | 3.76, 0 | 3.03, 0 | 6.43, 0 |
| Duty cycle, quadrature error, ck to ckb spacing (pi) | 45 to 55 %, 10 deg, 10 ps | 52.1 %, 1.07, 0.8 ps | 51.4 %, 1.36, 3.1 ps | 52.4 %, 1.04, 1.3 ps |
| CDR edge move, scan code across a quadrant (pi) | 10 ps | 0.1 | 0.2 | 0.1 |
| CDR edge move, scan_en toggled (pi) | 10 ps | 0.2 | 0.2 | 0.3 |
| CTLE peaking, output common mode, tail headroom (ctle) | 12 dB, 1.05 to 1.35 V, 0.2 V | 16.3 dB, 1.212 V, 0.46 V | 17.9 dB, 1.156 V, 0.40 V | 13.6 dB, 1.269 V, 0.53 V |
| Offset unseen by calibration, worst of 16 samples (ctle) | 12 mV | 9.29 mV | 9.33 mV | 9.15 mV |
| Return loss, 10 MHz to 800 MHz (frontend) | reported | 27.8 dB | 20.8 dB | 21.0 dB |
| DAC mid level and its error from the CTLE's common mode (dac) | 1.05 to 1.35 V, 25 mV | 1.212 V, +0.2 mV | 1.161 V, +4.9 mV | 1.266 V, -3.5 mV |
| DAC settling, reach at the slicer input, transistors (dac) | 40 ns, corner's level, 200 | 23.9 ns, 461 mV, 62 | 31.2 ns, 426 mV, 62 | 17.9 ns, 501 mV, 62 |
| DAC shift at the scan slicer's next decision (dac) | 2 mV | 1.40 mV | 1.06 mV | 1.79 mV |
| Deserialiser word and scan errors, scan bits checked (deser) | 0, 0, at least 16 | 0, 0, 24 | 0, 0, 16 | 0, 0, 24 |
| Deserialiser setup and hold margins (deser) | 150 ps, 100 ps | 288 ps, 123 ps | 207 ps, 134 ps | 345 ps, 117 ps |

The logic bench (17 cases, 0 failures) and the reset test (0 unknown outputs) run once, on the model and in Icarus, and the flow bench once, at the kit's own slow and fast Liberty. The flow's rows are listed in the next table.

| Row (flow) | Limit | Figure |
|---|---|---|
| Routing violations after detailed route | 0 | 0 |
| Setup and hold slack at the slow corner (ss_100C_1v60, 5 % derate) | at least 0 ns | 0.061 ns; 0.503 ns |
| Setup and hold slack at the fast corner (ff_n40C_1v95, 5 % derate) | at least 0 ns | 1.361 ns; 0.163 ns |
| Derate read back from the timer, late and early | at least 5 % | 5.00 % |

The CDR code at ss is 47, half a clock period (32 codes) from the 13 of the run of 365c1c9. A half-rate bang-bang loop has two stable codes that far apart, both at the eye centre, and which one it reaches depends on where lock starts. The trim codes are those that the logic found on the model with the fixed slicer offsets of section 2. They land one or two codes past the slicer bench's own best codes, because the model applies the mean trim step, which is smaller than the step near code 0.

## 6. Cost of CI

Two clean-clone runs of `.ci/run` on commit 48be0b2 took 57 minutes each on 8 cores and 222 and 224 CPU minutes in all (user and system time of every process, from `/usr/bin/time`), over the budget of 220. The first shared the machine for about ten minutes with a one-thread ngspice run of `benches/supply_split.py`, and the second ran alone. Their benches did the same work as those of the clean-clone runs of de0ce65 and 118a969, which took 206 and 202 CPU minutes, and gave the same figure for every row. Each bench took a few percent longer, so the excess is the spread between runs, and the budget row stands in `signoff/pending` again. The table below, made by `scripts/ci_cost.py` from the second run's folders (`build/signoff/lane/spec` and `build/signoff/lane/faults`), gives the time of each bench's runs added up, with that of the run of de0ce65 beside it.

| Bench | Runs | Minutes | de0ce65 |
|---|---|---|---|
| flow (OpenROAD-flow-scripts on four cores) | 1 | 38.3 | 35.5 |
| lane (block decks, training, codes mode of the slicer bench, one transient a corner) | 3 | 55.4 | 50.6 |
| slicer (ones-count sweep, hysteresis and 16 mismatch samples a corner) | 51 | 55.1 | 48.4 |
| pi (each code held three windows) | 3 | 23.6 | 22.2 |
| model (block decks, jitter tolerance, scans) | 3 | 16.3 | 16.1 |
| deser | 3 | 7.6 | 7.6 |
| dac (with the kickback run) | 3 | 6.4 | 6.5 |
| ctle (nominal and 16 mismatch samples a corner) | 51 | 1.4 | 1.3 |
| logic (build and bench, 17 cases) | 1 | 0.9 | 0.9 |
| resolve, frontend | 4 | 0.2 | 0.2 |
| fault: DAC ladder unit (model bench at three corners, and the slicer's cell check) | 4 | 12.6 | 11.1 |
| fault: logic trim thermometer (logic bench) | 1 | 0.8 | 0.7 |
| fault: CTLE degeneration capacitor (ctle bench) | 4 | 0.2 | 0.2 |
| all benches of the lane | | 219.0 | 201.4 |

The flow, lane and model figures are the CPU time that their scripts measured for their own child processes. The others are wall times of single-thread runs, so they overstate their CPU time a little. The rest of the CPU time covers the build, the netlist check and its cases, the model's 57 tests (the AMI test among them), the IBIS check, the datasheet generator's cases, the logic's unit test, `make layout`, `make extracted` and `signoff run signoff/strongarm.toml` (DRC, LVS, extraction, its three decision-time runs and the layout fault). The lane bench's transient at tt took 14.2 CPU minutes when it ran alone and 18.2 in the second CI run, where four benches run at once and the lane decks are memory-bound. Earlier clean-clone runs whose benches did the same work (0b9f5c6 and 861a124) took 126 and 142 CPU minutes, so the cost varies by about a tenth between runs. A machine with fewer cores runs the benches at most two at a time and will take longer.
