sescan-rx pad I-V and admittance for the IBIS model

* ============================================================================
* ibis.sp                     Pad clamp curves and admittance
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* rx_term has its own supply source at the same voltage, so that the current
* that its clamps send to vdd reads alone.
v_vdd      vdd      0   {vdd}
v_vdd_term vdd_term 0   {vdd}
i_bias     vdd      ibias 100u
x_bias     ibias vbn vbs vbr vdd 0 bias

v_en       en_drive 0   {vdd}
r_en       en_drive en  1k

* ----------------------------------------------------------------------------
* Pads in the differential mode
* ----------------------------------------------------------------------------
* pad_n mirrors pad_p about the on-die common-mode node, so the two legs'
* currents cancel at vcm and the divider alone holds it, as a differential
* signal leaves it. The DC level is set in the control block.
v_pad_p    pad_p    0   dc 1.2 ac 1
e_pad_n    pad_n    0   vol='2*v(x_term.vcm) - v(pad_p)'

* ----------------------------------------------------------------------------
* Termination and its loads, as in the frontend bench
* ----------------------------------------------------------------------------
x_term     pad_p pad_n term_p term_n vdd_term 0 rx_term
x_stage1   term_p term_n mid_p mid_n vbr en  vdd 0 ctle_stage
x_stage2   mid_p mid_n out_p out_n   vbr vdd vdd 0 ctle_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* ----------------------------------------------------------------------------
* Rest point
* ----------------------------------------------------------------------------
op
* Vectors belong to their analysis, so the rest values are kept as variables.
let vcm_rest  = v(x_term.vcm)
let vdd_rest  = v(vdd)
let term_rest = i(v_vdd_term)
let pad_low   = vdd_rest - 3.6
let pad_high  = vdd_rest + 1.8
set vcm_rest  = $&vcm_rest
set term_rest = $&term_rest
set pad_low   = $&pad_low
set pad_high  = $&pad_high
echo "vcm_rest_v = $vcm_rest"

* ----------------------------------------------------------------------------
* Pad admittance at rest
* ----------------------------------------------------------------------------
alter v_pad_p dc = $vcm_rest
ac dec 40 10meg 2g
let y_pad  = -i(v_pad_p)/v(pad_p)
let g_pad  = real(y_pad)
let b_pad  = imag(y_pad)
wrdata pad_admittance.txt g_pad b_pad

let leg_ohm = 1/g_pad[0]
echo "leg_ohm = $&leg_ohm"
meas ac b_800m find b_pad at=800meg
let c_800m_ff = 1e15*b_800m/(2*pi*800e6)
echo "c_pad_800m_ff = $&c_800m_ff"

* ----------------------------------------------------------------------------
* Pad current, GND clamp axis (pad from -1.8 to 3.6 V)
* ----------------------------------------------------------------------------
dc v_pad_p -1.8 3.6 0.06
let i_pad    = -i(v_pad_p)
let i_supply = i(v_vdd_term) - $term_rest
let v_cm     = v(x_term.vcm)
wrdata pad_iv_gnd.txt i_pad i_supply v_cm

* ----------------------------------------------------------------------------
* Pad current, POWER clamp axis (VDD minus pad from -1.8 to 3.6 V)
* ----------------------------------------------------------------------------
dc v_pad_p $pad_low $pad_high 0.06
let i_pad    = -i(v_pad_p)
let i_supply = i(v_vdd_term) - $term_rest
let v_cm     = v(x_term.vcm)
wrdata pad_iv_power.txt i_pad i_supply v_cm
.endc

.end
