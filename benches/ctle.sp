* ctle: response, bias and uncalibrated offset of rx_term and two CTLE stages

* ============================================================================
* ctle.sp                     CTLE gain, peaking, bias and unseen offset
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The two stages have their own supply so that their current reads alone.
v_vdd      vdd      0   {vdd}
v_vdd_ctle vdd_ctle 0   {vdd}
i_bias    vdd      ibias 100u
x_bias    ibias vbn vbs vbr vdd 0 bias

v_en      en_drive 0   {vdd}
r_en      en_drive en  1k

* mismatch sample flag
v_sample  sample   0   {MC_MM_SWITCH}

* ----------------------------------------------------------------------------
* 100 ohm differential source
* ----------------------------------------------------------------------------
v_src     src_p src_n dc 0 ac 1
r_src_p   src_p pad_p  50
r_src_n   src_n pad_n  50

* ----------------------------------------------------------------------------
* Termination and CTLE
* ----------------------------------------------------------------------------
x_term    pad_p pad_n term_p term_n vdd 0 rx_term
x_stage1  term_p term_n mid_p mid_n vbr en       vdd_ctle 0 ctle_stage
x_stage2  mid_p mid_n out_p out_n   vbr vdd_ctle vdd_ctle 0 ctle_stage

* ----------------------------------------------------------------------------
* Slicer loads
* ----------------------------------------------------------------------------
* Five StrongARMs with the clock low, trims at 0 (active-low lines held high)
* and thresholds at 1.2 V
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

* ----------------------------------------------------------------------------
* Bias point
* ----------------------------------------------------------------------------
op
let out_cm    = v(out_p)/2 + v(out_n)/2
let mid_cm    = v(mid_p)/2 + v(mid_n)/2
let supply    = -1000*i(v_vdd_ctle)
let tail      = supply/4
let low_1     = v(x_stage1.src_p)/2 + v(x_stage1.src_n)/2 - abs(v(x_stage1.src_p) - v(x_stage1.src_n))/2
let low_2     = v(x_stage2.src_p)/2 + v(x_stage2.src_n)/2 - abs(v(x_stage2.src_p) - v(x_stage2.src_n))/2
let tail_min  = low_1/2 + low_2/2 - abs(low_1 - low_2)/2
let mission   = v(out_p) - v(out_n)
let mission_1 = 1000*(v(mid_p) - v(mid_n))
let mission_2 = 1000*mission
let flag      = v(sample)
let supply_v  = v(vdd)
echo "out_cm_v = $&out_cm"
echo "mid_cm_v = $&mid_cm"
echo "supply_ma = $&supply"
echo "tail_ma = $&tail"
echo "tail_vds_min_v = $&tail_min"
echo "mission_offset_mid_mv = $&mission_1"
echo "mission_offset_mv = $&mission_2"
set mission_text = "$&mission"
set out_cm_text  = "$&out_cm"
set sample_text  = "$&flag"
set vdd_text     = "$&supply_v"

* ----------------------------------------------------------------------------
* Calibration mode
* ----------------------------------------------------------------------------
* The second stage keeps its enable high, as in the lane, so only the first
* stage's input-pair offset differs between the two operating points.
alter v_en dc = 0
op
let calibration   = v(out_p) - v(out_n)
let unseen        = 1000*abs($mission_text - calibration)
let calibration_1 = 1000*(v(mid_p) - v(mid_n))
let calibration_2 = 1000*calibration
let cm_shift      = 1000*(v(out_p)/2 + v(out_n)/2 - $out_cm_text)
let cal_src       = v(x_stage1.src_p)/2 + v(x_stage1.src_n)/2
echo "unseen_offset_mv = $&unseen"
echo "calibration_offset_mid_mv = $&calibration_1"
echo "calibration_offset_mv = $&calibration_2"
echo "calibration_cm_shift_mv = $&cm_shift"
echo "calibration_source_v = $&cal_src"
alter v_en dc = $vdd_text

* A mismatch sample needs only the two operating points.
if $sample_text < 0.5

* ----------------------------------------------------------------------------
* Response
* ----------------------------------------------------------------------------
ac dec 100 1meg 20g
let v_pad   = v(pad_p) - v(pad_n)
let v_term  = v(term_p) - v(term_n)
let v_mid   = v(mid_p) - v(mid_n)
let v_out   = v(out_p) - v(out_n)
let g_1     = db(v_mid/v_term)
let g_2     = db(v_out/v_mid)
let g_all   = db(v_out/v_pad)

meas ac dc_gain_stage1_db  find g_1   at=1meg
meas ac dc_gain_stage2_db  find g_2   at=1meg
meas ac dc_gain_db         find g_all at=1meg
meas ac gain_800m_stage1   find g_1   at=800meg
meas ac gain_800m_stage2   find g_2   at=800meg
meas ac gain_800m_db       find g_all at=800meg
meas ac peak_stage1        max  g_1
meas ac peak_stage2        max  g_2
meas ac peak_all           max  g_all

let peaking_1 = gain_800m_stage1 - dc_gain_stage1_db
let peaking_2 = gain_800m_stage2 - dc_gain_stage2_db
let peaking   = gain_800m_db - dc_gain_db
echo "peaking_stage1_db = $&peaking_1"
echo "peaking_stage2_db = $&peaking_2"
echo "peaking_db = $&peaking"

* ----------------------------------------------------------------------------
* Bandwidth
* ----------------------------------------------------------------------------
* Each figure is where the gain falls 3 dB below its own peak on the high
* side, so a stage that peaks reads well past its zero.
let level_1 = peak_stage1 - 3
let level_2 = peak_stage2 - 3
let level   = peak_all - 3
meas ac f_3db_stage1 when g_1=level_1   fall=last
meas ac f_3db_stage2 when g_2=level_2   fall=last
meas ac f_3db_all    when g_all=level   fall=last
let bw_1 = f_3db_stage1/1e9
let bw_2 = f_3db_stage2/1e9
let bw   = f_3db_all/1e9
echo "bw_stage1_ghz = $&bw_1"
echo "bw_stage2_ghz = $&bw_2"
echo "bw_ghz = $&bw"
end
.endc

.end
