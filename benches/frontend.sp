* frontend: differential return loss of rx_term loaded by the CTLE

* ============================================================================
* frontend.sp                 Pad return loss, 10 to 800 MHz
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
v_vdd     vdd      0   {vdd}
i_bias    vdd      ibias 100u
x_bias    ibias vbn vbs vbr vdd 0 bias

v_en      en_drive 0   {vdd}
r_en      en_drive en  1k

* ----------------------------------------------------------------------------
* 100 ohm differential port
* ----------------------------------------------------------------------------
* The source floats, so the port drives the differential mode alone and
* leaves the pads at the on-die vcm.
v_port    port_p port_n dc 0 ac 1
r_port_p  port_p pad_p  50
r_port_n  port_n pad_n  50

* ----------------------------------------------------------------------------
* Termination and its loads
* ----------------------------------------------------------------------------
x_term    pad_p pad_n term_p term_n vdd 0 rx_term
x_stage1  term_p term_n mid_p mid_n vbr en  vdd 0 ctle_stage
x_stage2  mid_p mid_n out_p out_n   vbr vdd vdd 0 ctle_stage

.control
set num_threads=1

op
let vcm_v  = v(pad_p)/2 + v(pad_n)/2
let supply = -1000*i(v_vdd)
echo "pad_cm_v = $&vcm_v"
echo "supply_ma = $&supply"

* ----------------------------------------------------------------------------
* S11 from the pad voltage
* ----------------------------------------------------------------------------
* With a unit source behind 100 ohm the incident wave is 0.5 V, so
* S11 = 2 vpad - 1.
ac dec 50 10meg 800meg
let v_pad   = v(pad_p) - v(pad_n)
let s11     = 2*v_pad - 1
let rl      = -db(s11)
let z_diff  = 100*v_pad/(1 - v_pad)

let rl_min  = vecmin(rl)
let rl_top  = rl[length(rl) - 1]
let z_low   = mag(z_diff[0])

echo "return_loss_db = $&rl_min"
echo "return_loss_800m_db = $&rl_top"
echo "term_diff_ohm = $&z_low"
.endc

.end
