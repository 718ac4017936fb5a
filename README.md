# sescan-rx

sescan-rx is a 1.6 Gb/s NRZ receiver lane for SKY130 at 1.8 V ±5 % from −40 to 95 °C. It takes the host-side electrical signal of an optical module from the pads to a 16-bit word at 100 MHz, recovers its clock with a half-rate bang-bang CDR and carries a fifth StrongARM slicer, with its own phase interpolator and threshold DAC, for a probabilistic eye scan that projects the lane's bit-error ratio.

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

RESULTS_TABLE

## 3. Use

Two commands on a fresh machine with the tools below on the path:

```
make lane      # the transistor lane at the typical corner, with its figures
make check     # builds from source, runs the tests and signoff run on every configuration
```

`make bench BENCH=pi CORNER=ss` runs one block bench at one corner, and `make plots` redraws the plots in `doc/plots/`.

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, CMake with a C++17 compiler, Python 3 with NumPy, and `signoff`, the sign-off tool of this workplace. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which `make check` prints.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf subcircuits, one block a file, and the lane's top level `rx_lane.sp` |
| `channel/` | the host channel's RLGC model and its pulse-against-S21 check |
| `benches/` | ngspice testbenches of every block, and `lane.py`, the transistor lane |
| `model/` | C++ measurement library (eye, bit comparison, pulse model, scan statistics) with its tests |
| `signoff/` | the locked limits, the lane's configuration and the pending list |
| `doc/` | design review findings, design failures, timing notes and plots |
| `tests/cases/` | inputs that the tests use |
