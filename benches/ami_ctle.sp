* ami_ctle: pad to slicer-input response of rx_term and two CTLE stages for the AMI model

* ============================================================================
* ami_ctle.sp                 CTLE response for the AMI model's tables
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
* 100 ohm differential source
* ----------------------------------------------------------------------------
v_src     src_p src_n dc 0 ac 1
r_src_p   src_p pad_p  50
r_src_n   src_n pad_n  50

* ----------------------------------------------------------------------------
* Termination and CTLE, with the lane's estimated routing
* ----------------------------------------------------------------------------
x_term    pad_p pad_n term_p term_n vdd 0 rx_term
x_stage1  term_p term_n mid_p mid_n vbr en  vdd 0 ctle_stage
x_stage2  mid_p mid_n out_p out_n   vbr vdd vdd 0 ctle_stage

c_out_p   out_p 0  25f
c_out_n   out_n 0  25f
c_mid_p   mid_p 0  10f
c_mid_n   mid_n 0  10f

* ----------------------------------------------------------------------------
* Slicer loads
* ----------------------------------------------------------------------------
* Five StrongARMs in precharge, trims at 0 and thresholds at 1.2 V
v_ck      ck_drive 0   0
r_ck      ck_drive ck  1k
v_trim    trim_drive 0 {vdd}
r_trim    trim_drive trim 1k
v_th      th_drive 0   1.2
r_th_p    th_drive th_p 1k
r_th_n    th_drive th_n 1k

x_slicer_d0 out_p out_n th_p th_n ck trim trim trim trim trim trim trim trim trim trim trim trim trim trim q_d0 qb_d0 vdd 0 strongarm
x_slicer_d1 out_p out_n th_p th_n ck trim trim trim trim trim trim trim trim trim trim trim trim trim trim q_d1 qb_d1 vdd 0 strongarm
x_slicer_e0 out_p out_n th_p th_n ck trim trim trim trim trim trim trim trim trim trim trim trim trim trim q_e0 qb_e0 vdd 0 strongarm
x_slicer_e1 out_p out_n th_p th_n ck trim trim trim trim trim trim trim trim trim trim trim trim trim trim q_e1 qb_e1 vdd 0 strongarm
x_slicer_s  out_p out_n th_p th_n ck trim trim trim trim trim trim trim trim trim trim trim trim trim trim q_s  qb_s  vdd 0 strongarm

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Transfer from the pad voltage to the slicer inputs
* ----------------------------------------------------------------------------
* The pad's own capacitance and the termination load the channel, and belong
* to the IBIS model's analog part, so the transfer is referred to the pads.
ac lin 8001 0 40g
let h = (v(out_p) - v(out_n)) / (v(pad_p) - v(pad_n))
let h_re = real(h)
let h_im = imag(h)
wrdata ctle_h.txt h_re h_im

let g = db(h)
meas ac dc_gain_db  find g at=5meg
meas ac gain_800m_db find g at=800meg
let peaking = gain_800m_db - dc_gain_db
echo "ami_peaking_db = $&peaking"
.endc

.end
