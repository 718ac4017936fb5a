|=============================================================================
| short_table.ibs             GND clamp one row short
|=============================================================================
| A 50 ohm leg to 1.2 V in the GND clamp (100, 117 and 84 ohm between the
| pins), and a POWER clamp that conducts only past the rail.

[IBIS Ver]      5.0
[File Name]     short_table.ibs
[File Rev]      1.0

[Component]     sescan_rx
[Manufacturer]  sescan-rx
[Package]
R_pkg       0.0      NA       NA
L_pkg       0.0nH    NA       NA
C_pkg       0.0pF    NA       NA

[Pin]  signal_name  model_name
pad_p  pad_p        sescan_rx_in
pad_n  pad_n        sescan_rx_in
vdd    vdd          POWER
vss    vss          GND

[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
pad_p       pad_n    0.020  0.0ns       NA          NA

[Model]         sescan_rx_in
Model_type      Input
Vinl = 1.190
Vinh = 1.210
C_comp          300.0fF  350.0fF  250.0fF

[Voltage Range]      1.80  1.71  1.89
[Temperature Range]  25  95  -40

[GND Clamp]
| Voltage     I(typ)        I(min)        I(max)
  -1.800  -6.0000e-02  -5.0000e-02  -7.0000e-02
   0.000  -2.4000e-02  -2.0000e-02  -2.8000e-02

[POWER Clamp]
| Voltage     I(typ)        I(min)        I(max)
  -1.800   2.0000e+00   1.5000e+00   2.5000e+00
   0.000   0.0000e+00   0.0000e+00   0.0000e+00
   3.600   0.0000e+00   0.0000e+00   0.0000e+00

[Algorithmic Model]
Executable  Linux_gcc12_64  sescan_rx.so  sescan_rx.ami
[End Algorithmic Model]

[End]
