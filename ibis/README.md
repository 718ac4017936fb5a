# sescan-rx IBIS receiver model

`sescan_rx.ibs` describes the lane's differential input pins `pad_p` and `pad_n` for board and package simulation. It is an IBIS 5.0 file with one component (`sescan_rx`), one [Model] of Model_type Input (`sescan_rx_in`) shared by both pins, and a [Diff Pin] entry that pairs them. Its C_comp and clamp tables come from ngspice sweeps of the schematic front end at the kit corners tt, ss and ff, which fill the typ, min and max columns. The lane's equalisation and timing are not in this file, since they belong to the AMI model.

## 1. Model

The model covers the pad, its ESD diodes, the 100 ohm termination and the CTLE input behind the 100 ohm gate isolation resistors. The sweeps run `rx_term` loaded by both CTLE stages and the bias block, connected as in the frontend bench with `rx_term` on a supply source of its own at the same voltage (`benches/ibis.sp`, from `sweeps/ibis.toml`, which includes `signoff/lane.toml`), so signoff applies the kit's process, supply, temperature, resistor and capacitor corners as it does for every bench of the lane.

The pins of the component are listed in the next table.

| Pin | Model | Use |
|---|---|---|
| `pad_p` | `sescan_rx_in` | true input, first pin of the [Diff Pin] pair |
| `pad_n` | `sescan_rx_in` | complement input |
| `vdd` | POWER | the lane's 1.8 V supply, the clamps' reference |
| `vss` | GND | ground |

The columns of every table follow the corners below, as signoff applies them.

| Column | Corner | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| typ | tt | 1.80 V | 25 °C | typical |
| min | ss | 1.71 V | 95 °C | high |
| max | ff | 1.89 V | −40 °C | low |

[Voltage Range] and [Temperature Range] hold the same values. Because the ss corner also has the high capacitor corner, the min column holds the largest C_comp.

### 1.1 Termination

Each pin has a 50 ohm `res_high_po` leg to an on-die common-mode node, which a divider holds at two thirds of the supply and a 2 pF MIM capacitor decouples. IBIS reserves [Rgnd], [Rpower], [Rac] and [Cac] for Model_type Terminator, so the legs are in the clamp tables. Each pin's [GND Clamp] contains its own leg to the common-mode node's rest voltage, and two pins with this model therefore present the lane's full differential termination. A board model must not add another 100 ohm resistor.

The legs are swept in the differential mode. A controlled source holds `pad_n` at the mirror image of `pad_p` about the common-mode node, so the two legs' currents cancel there and the node stays at rest (it moved by less than 0.01 mV in every sweep). A differential signal leaves the node where it is in the same way. A common-mode signal would see the node's 2 pF and 19 kohm divider instead of a fixed voltage. The model's common-mode load is therefore right at signal frequencies but too heavy at DC, where the real node follows the pins.

### 1.2 Clamp tables

Both tables have 91 rows from −1.8 to 3.6 V in 60 mV steps on their own axis. The [GND Clamp] axis is the pad voltage, and the [POWER Clamp] axis is the supply minus the pad voltage. `rx_term` runs from a supply source of its own in the bench, so the current that the pin sends to `vdd` can be read alone. Above the common-mode node this current is the [POWER Clamp] entry, while `pad_n` sits below the node with its own upper diodes off. Everything else, including the leg and the reverse leakage of the upper diodes below the node, is in the [GND Clamp]. The sum of the two tables equals the simulated pin current at every row.

### 1.3 C_comp

C_comp comes from an AC sweep of the pad's admittance in the same differential mode, with the DC level at the rest point. It is the least-squares fit of the susceptance to ωC from 80 to 800 MHz, which runs from a decade below the 800 MHz Nyquist frequency of 1.6 Gb/s up to it. The leg's conductance is the real part and is left out. Over that band the susceptance divided by ω rises by about 6 % (section 2).

## 2. Figures

The figures below come from `make ibis` (`signoff sim sweeps/ibis.toml ibis --corner tt,ss,ff -j 2 --out build/ibis`, then `ibis/make_ibis.py`) at commit 2a75d89, simulated on the schematic. The slicers are not part of these sweeps, so no extracted layout is involved.

The termination and capacitance at each corner are given in the next table.

| Figure | tt (typ) | ss (min) | ff (max) |
|---|---|---|---|
| C_comp, fit from 80 to 800 MHz | 315.8 fF | 352.1 fF | 278.2 fF |
| Susceptance over ω, lowest and highest in that band | 304.0, 323.1 fF | 336.2, 359.8 fF | 270.4, 283.8 fF |
| Termination leg at 10 MHz | 50.01 Ω | 58.29 Ω | 42.21 Ω |
| Differential termination (two legs) | 100.0 Ω | 116.6 Ω | 84.4 Ω |
| Common-mode node at rest | 1.200 V | 1.140 V | 1.260 V |

The clamp currents at a few points are given in the next table. Current into the pin is positive, as in the file.

| Table and axis voltage | Pad voltage | tt (typ) | ss (min) | ff (max) |
|---|---|---|---|---|
| [GND Clamp] at −1.8 V | −1.8 V | −822 mA | −851 mA | −809 mA |
| [GND Clamp] at −1.2 V | −1.2 V | −297 mA | −333 mA | −276 mA |
| [GND Clamp] at −0.9 V | −0.9 V | −77.1 mA | −107.2 mA | −63.4 mA |
| [GND Clamp] at −0.6 V | −0.6 V | −36.0 mA | −30.2 mA | −44.1 mA |
| [GND Clamp] at 0 V | 0 V | −24.0 mA | −19.6 mA | −29.8 mA |
| [GND Clamp] at 2.4 V | 2.4 V | 24.0 mA | 21.6 mA | 27.0 mA |
| [POWER Clamp] at −0.6 V | VDD + 0.6 V | 0.66 µA | 164.1 µA | 0.87 nA |
| [POWER Clamp] at −0.9 V | VDD + 0.9 V | 3.04 mA | 47.5 mA | 47.9 µA |
| [POWER Clamp] at −1.2 V | VDD + 1.2 V | 150.7 mA | 254.1 mA | 86.2 mA |
| [POWER Clamp] at −1.8 V | VDD + 1.8 V | 650 mA | 757 mA | 586 mA |

Between −0.6 and 2.4 V the [GND Clamp] is the termination leg alone (24.0 mA at 1.2 V from the common mode at tt). Beyond about 1 V past either rail the current is set by the ESD diodes and their 1.1 Ω spreading resistance (section 5).

## 3. Use on a board

The file is used as follows:

1. Load `sescan_rx.ibs` and assign component `sescan_rx` to the receiver. Both `pad_p` and `pad_n` use `sescan_rx_in`, and [Diff Pin] pairs them with a vdiff of 20 mV (the input at which the data slicer's decision time is specified).
2. Do not place a 100 Ω resistor between the pins or 50 Ω resistors to a rail, because the termination is already in the clamp tables.
3. Add the package model. [Package] holds zeros because the lane is an IP block, and the package or bond wire and bump belong to the product that carries it.
4. Run the typ, min and max columns for tt, ss and ff. The termination follows the kit's resistor corners from 84 to 117 Ω, and the ss corner has the most capacitance.
5. Drive the pins in the differential mode, or AC-couple them. A DC-coupled common-mode level other than the lane's own is loaded far less by the real node than by the model (section 1.1).
6. For a time-domain or statistical link simulation, build the AMI model with `make ami` and place `build/model/sescan_rx.so` and `sescan_rx.ami` beside this file, which names them under [Algorithmic Model] (model/README.md, Section 12, describes the AMI model).
7. Add the pad metal's resistance to the clamp paths if the package model does not carry it; the tables hold only the diodes' own spreading resistance (section 5).

## 4. Regeneration and check

`make ibis` runs the three corners on two cores in a few seconds and rewrites `sescan_rx.ibs`, whose header names the command and the commit. The file is committed with its generator and must be regenerated after any change to `cells/rx_term.sp`, `cells/ctle_stage.sp`, `cells/bias.sp`, the bench or the kit.

`make test` runs `ibis/check_ibis.py --sweep ibis/sescan_rx.ibs build/ibis-check`. It first runs its own cases from `tests/cases/ibis/`, then a fresh sweep at tt, ss and ff, and then parses the committed file with pyibis-ami's IBIS parser (`pyibisami.ibis.parser.parse_ibis_file`). Every typ, min and max column of C_comp, [GND Clamp] and [POWER Clamp] must be within 1 % of the fresh sweep, plus 1 nA for currents and 0.1 fF for C_comp. The file holds five digits, so this tolerance allows for another ngspice build and still catches a leg or capacitance that moves by 1 %. The model type, the pins' model, the AMI files named under [Algorithmic Model], [Voltage Range] and [Temperature Range] are checked as well. A missing or unparsed file, a missing sweep output, a sweep that ends in error and any value out of tolerance fail with a message that names it. The whole check took 9 to 11 s of CPU time (7 to 8 s wall) in two runs on this machine.

The own cases are listed in the next table, and each must give the stated result.

| Case | Input | Result |
|---|---|---|
| known answer | `known.ibs` against `known_expected.json` (a 50 Ω leg to 1.2 V) | pass |
| one current 0.5 % high | expected value changed | pass |
| one current 2 % high, 2 % low | expected value changed | fail |
| C_comp max 2 % high, 2 % low | expected value changed | fail |
| min and max columns swapped | expected [POWER Clamp] columns swapped | fail |
| typ current doubled | expected [GND Clamp] typ column doubled | fail |
| garbled file | `garbled.ibs`, a letter inside a number | fail |
| short table | `short_table.ibs`, one [GND Clamp] row missing | fail |
| missing file | no file | fail |

The pyibis-ami parser skips the contents of [Diff Pin], so that entry is not checked beyond the parse.

## 5. Notes

**ESD diodes without series resistance.** The first sweep to −1.8 V gave −9.6 × 10⁷ A at tt. `rx_term` then used the kit's plain junction diodes (`diode_pw2nd_05v5`, `diode_pd2nw_05v5`) with `rs_int=0`, which have no series resistance under the PDK models that signoff loads. The diodes are now the kit's ESD devices (`diode_pw2nd_05v5_esd`, `diode_pd2nw_05v5_esd`), which add 1.11 Ω and scale the junction area by 1.54, so their areas were divided by 1.54 to keep the pad capacitance. The frontend bench's return loss moved by at most 0.003 dB at tt, ss and ff, and the clamp current at −1.8 V is now −0.82 A at tt.

**Coarse entries.** Where one table's current passes about 1 A, the other table's entry is the difference of two large numbers and carries only the sweep's printed resolution (about 1 mA at 5 × 10⁷ A). The sum of the two tables remains correct.
