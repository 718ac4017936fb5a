* pi bench: phase interpolator code sweep with slicer and deserialiser clock loads
* ============================================================================
* pi.sp                       Interpolator phase table, every code
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
v_iq      vdd_iq  0 {vdd}
v_pi      vdd_pi  0 {vdd}
v_load    vdd     0 {vdd}
i_bias    vdd     ibias 100u
xbias     ibias vbn vbs vbr vdd 0 bias

* ----------------------------------------------------------------------------
* Quadrature clocks
* ----------------------------------------------------------------------------
* Both pairs start at their common mode at t = 0 so that the operating point
* is balanced for every code and the AC-coupled converters start on bias.
* I then repeats from 50 ps and Q from 262.5 ps with a 1.25 ns period.
v_ck_i_p  src_i_p 0 pwl(0 {vdd-0.3} 50p {vdd-0.1} 575p {vdd-0.1} 675p {vdd-0.5}
+                      1200p {vdd-0.5} 1300p {vdd-0.1}) r=50p
v_ck_i_n  src_i_n 0 pwl(0 {vdd-0.3} 50p {vdd-0.5} 575p {vdd-0.5} 675p {vdd-0.1}
+                      1200p {vdd-0.1} 1300p {vdd-0.5}) r=50p
v_ck_q_p  src_q_p 0 pwl(0 {vdd-0.3} 50p {vdd-0.5} 262.5p {vdd-0.5} 362.5p {vdd-0.1}
+                      887.5p {vdd-0.1} 987.5p {vdd-0.5} 1512.5p {vdd-0.5}) r=262.5p
v_ck_q_n  src_q_n 0 pwl(0 {vdd-0.3} 50p {vdd-0.1} 262.5p {vdd-0.1} 362.5p {vdd-0.5}
+                      887.5p {vdd-0.5} 987.5p {vdd-0.1} 1512.5p {vdd-0.1}) r=262.5p

r_ck_i_p  src_i_p ck_i_p 50
r_ck_i_n  src_i_n ck_i_n 50
r_ck_q_p  src_q_p ck_q_p 50
r_ck_q_n  src_q_n ck_q_n 50

* ----------------------------------------------------------------------------
* Control words
* ----------------------------------------------------------------------------
* One set of sources feeds both interpolators, each through its own 1 kohm.
v_w0      ctl_w0  0 0
v_w1      ctl_w1  0 0
v_w2      ctl_w2  0 0
v_w3      ctl_w3  0 0
v_w4      ctl_w4  0 0
v_w5      ctl_w5  0 0
v_w6      ctl_w6  0 0
v_w7      ctl_w7  0 0
v_w8      ctl_w8  0 0
v_w9      ctl_w9  0 0
v_w10     ctl_w10 0 0
v_w11     ctl_w11 0 0
v_w12     ctl_w12 0 0
v_w13     ctl_w13 0 0
v_w14     ctl_w14 0 0
v_w15     ctl_w15 0 0
v_sgn_i   ctl_sgn_i 0 0
v_sgn_q   ctl_sgn_q 0 0

r_cdr_w0  ctl_w0  cdr_w0  1k
r_cdr_w1  ctl_w1  cdr_w1  1k
r_cdr_w2  ctl_w2  cdr_w2  1k
r_cdr_w3  ctl_w3  cdr_w3  1k
r_cdr_w4  ctl_w4  cdr_w4  1k
r_cdr_w5  ctl_w5  cdr_w5  1k
r_cdr_w6  ctl_w6  cdr_w6  1k
r_cdr_w7  ctl_w7  cdr_w7  1k
r_cdr_w8  ctl_w8  cdr_w8  1k
r_cdr_w9  ctl_w9  cdr_w9  1k
r_cdr_w10 ctl_w10 cdr_w10 1k
r_cdr_w11 ctl_w11 cdr_w11 1k
r_cdr_w12 ctl_w12 cdr_w12 1k
r_cdr_w13 ctl_w13 cdr_w13 1k
r_cdr_w14 ctl_w14 cdr_w14 1k
r_cdr_w15 ctl_w15 cdr_w15 1k
r_cdr_si  ctl_sgn_i cdr_sgn_i 1k
r_cdr_sq  ctl_sgn_q cdr_sgn_q 1k

r_scn_w0  ctl_w0  scn_w0  1k
r_scn_w1  ctl_w1  scn_w1  1k
r_scn_w2  ctl_w2  scn_w2  1k
r_scn_w3  ctl_w3  scn_w3  1k
r_scn_w4  ctl_w4  scn_w4  1k
r_scn_w5  ctl_w5  scn_w5  1k
r_scn_w6  ctl_w6  scn_w6  1k
r_scn_w7  ctl_w7  scn_w7  1k
r_scn_w8  ctl_w8  scn_w8  1k
r_scn_w9  ctl_w9  scn_w9  1k
r_scn_w10 ctl_w10 scn_w10 1k
r_scn_w11 ctl_w11 scn_w11 1k
r_scn_w12 ctl_w12 scn_w12 1k
r_scn_w13 ctl_w13 scn_w13 1k
r_scn_w14 ctl_w14 scn_w14 1k
r_scn_w15 ctl_w15 scn_w15 1k
r_scn_si  ctl_sgn_i scn_sgn_i 1k
r_scn_sq  ctl_sgn_q scn_sgn_q 1k

* ----------------------------------------------------------------------------
* Clock buffers and interpolators
* ----------------------------------------------------------------------------
xiq_i     ck_i_p ck_i_n bi_p bi_n vbn vdd_iq 0 iq_buf
xiq_q     ck_q_p ck_q_n bq_p bq_n vbn vdd_iq 0 iq_buf

* e and sq take (Q, -I), 16 codes after d and s
xpi_d     bi_p bi_n bq_p bq_n
+         cdr_w0 cdr_w1 cdr_w2 cdr_w3 cdr_w4 cdr_w5 cdr_w6 cdr_w7
+         cdr_w8 cdr_w9 cdr_w10 cdr_w11 cdr_w12 cdr_w13 cdr_w14 cdr_w15
+         cdr_sgn_i cdr_sgn_q vbn ck_d ckb_d vdd_pi 0 pi_slice
xpi_e     bq_p bq_n bi_n bi_p
+         cdr_w0 cdr_w1 cdr_w2 cdr_w3 cdr_w4 cdr_w5 cdr_w6 cdr_w7
+         cdr_w8 cdr_w9 cdr_w10 cdr_w11 cdr_w12 cdr_w13 cdr_w14 cdr_w15
+         cdr_sgn_i cdr_sgn_q vbn ck_e ckb_e vdd_pi 0 pi_slice
xpi_s     bi_p bi_n bq_p bq_n
+         scn_w0 scn_w1 scn_w2 scn_w3 scn_w4 scn_w5 scn_w6 scn_w7
+         scn_w8 scn_w9 scn_w10 scn_w11 scn_w12 scn_w13 scn_w14 scn_w15
+         scn_sgn_i scn_sgn_q vbn ck_s ckb_s vdd_pi 0 pi_slice
xpi_sq    bq_p bq_n bi_n bi_p
+         scn_w0 scn_w1 scn_w2 scn_w3 scn_w4 scn_w5 scn_w6 scn_w7
+         scn_w8 scn_w9 scn_w10 scn_w11 scn_w12 scn_w13 scn_w14 scn_w15
+         scn_sgn_i scn_sgn_q vbn ck_sq ckb_sq vdd_pi 0 pi_slice

* ----------------------------------------------------------------------------
* Slicer and deserialiser loads
* ----------------------------------------------------------------------------
* Slicers see 100 mV at the CTLE output common mode. Balanced inputs would
* leave them metastable and the transient crawling.
v_in_p    in_p_src 0 {vdd-0.55}
v_in_n    in_n_src 0 {vdd-0.65}
v_th      th_src   0 {vdd-0.6}
r_in_p    in_p_src in_p 50
r_in_n    in_n_src in_n 50
r_th      th_src   th   50
v_trim    trim_src 0 0
r_trim    trim_src trim 1k

xsa_d0    in_p in_n th th ck_d  trim trim trim trim trim trim trim d0 d0b vdd 0 strongarm
xsa_d1    in_n in_p th th ckb_d trim trim trim trim trim trim trim d1 d1b vdd 0 strongarm
xsa_e0    in_p in_n th th ck_e  trim trim trim trim trim trim trim e0 e0b vdd 0 strongarm
xsa_e1    in_n in_p th th ckb_e trim trim trim trim trim trim trim e1 e1b vdd 0 strongarm
xsa_s     in_p in_n th th ck_s  trim trim trim trim trim trim trim s  sb  vdd 0 strongarm

* The deserialiser's clock inputs, cell for cell as in deser.sp. The whole
* deserialiser would multiply the run time by about six for the same load.
xrun_d0   ckb_e  vdd 0 0 vdd vdd run_d0  sky130_fd_sc_hd__dlclkp_1
xload_d0  ckb_e  0   0 0 vdd vdd load_d0 sky130_fd_sc_hd__dlclkp_1
xrun_d1   ck_e   vdd 0 0 vdd vdd run_d1  sky130_fd_sc_hd__dlclkp_1
xload_d1  ck_e   0   0 0 vdd vdd load_d1 sky130_fd_sc_hd__dlclkp_1
xrun_e0   ck_d   vdd 0 0 vdd vdd run_e0  sky130_fd_sc_hd__dlclkp_1
xload_e0  ck_d   0   0 0 vdd vdd load_e0 sky130_fd_sc_hd__dlclkp_1
xrun_e1   ckb_d  vdd 0 0 vdd vdd run_e1  sky130_fd_sc_hd__dlclkp_1
xload_e1  ckb_d  0   0 0 vdd vdd load_e1 sky130_fd_sc_hd__dlclkp_1
xrun_s    ckb_sq vdd 0 0 vdd vdd run_s   sky130_fd_sc_hd__dlclkp_1
xload_s   ckb_sq 0   0 0 vdd vdd load_s  sky130_fd_sc_hd__dlclkp_1
xctl_ck_d  ck_d  0 0 vdd vdd ctl_ck_d  sky130_fd_sc_hd__clkbuf_2
xctl_ckb_d ckb_d 0 0 vdd vdd ctl_ckb_d sky130_fd_sc_hd__clkbuf_2
xctl_ck_e  ck_e  0 0 vdd vdd ctl_ck_e  sky130_fd_sc_hd__clkbuf_2
xctl_ckb_e ckb_e 0 0 vdd vdd ctl_ckb_e sky130_fd_sc_hd__clkbuf_2

* deserialiser pin wiring
c_des_ck_d   ck_d   0 4f
c_des_ckb_d  ckb_d  0 4f
c_des_ck_e   ck_e   0 4f
c_des_ckb_e  ckb_e  0 4f
c_des_ckb_sq ckb_sq 0 4f

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------
* The sweep is one transient. Each code is applied at a breakpoint, where the
* run stops to alter the control sources, and measured over the period that
* starts at the second rising ck_i crossing after it. Code 0 gets eight
* periods from the operating point. Codes 16, 32 and 48 flip a sign bit and
* get four more, because the converters take about four periods to recover
* from a sign flip but less than one from a weight step.
*
* The lane bench needs only a coarse table to pick its CDR code, so it sets
* pi_code_step in its run's .spiceinit: every pi_code_step-th code is swept,
* the table holds only those rows and no figure is printed. The step must
* divide 16, so that the sign flips are still among the codes.
.control
set num_threads=1
save v(ck_d) v(ckb_d) v(ck_e) v(ckb_e) v(ck_s) v(ckb_s) v(ck_sq) v(ckb_sq)
+    v(src_i_p) v(src_i_n) v(vdd) i(v_iq) i(v_pi)

* supply level for the control sources
op
let vdd_op = v(vdd)
set vdd_text = "$&vdd_op"
destroy $curplot

setplot const
let vh     = $vdd_text
let half   = vh/2
set half_text = "$&half"
let period = 1250
let step   = period/64
let deg    = 360/period
let code_step = 1
if $?pi_code_step
  let code_step = $pi_code_step
end
let step_ok = (code_step ge 1) & (16/code_step eq floor(16/code_step))
if step_ok = 0
  echo "pi sweep void: pi_code_step must divide 16"
  quit 1
end

let crossing = 8
let code = code_step
while code < 64
  let t_apply = (crossing + 1)*1.25e-9
  stop when time = $&t_apply
  let crossing = crossing + 2 + 4*((code eq 16) | (code eq 32) | (code eq 48))
  let code = code + code_step
end
let t_stop = (crossing + 1)*1.25e-9 + 0.05e-9

* code 0 is the netlist state of the control sources
tran 20p $&t_stop
let code = code_step
while code < 64
  let quad = floor(code/16)
  let k    = code - 16*quad
  let nq   = k
  if quad = 1
    let nq = 16 - k
  end
  if quad = 3
    let nq = 16 - k
  end
  alter v_sgn_i dc = vh*((quad eq 1) | (quad eq 2))
  alter v_sgn_q dc = vh*(quad ge 2)
  alter v_w0  dc = vh*(nq gt 0)
  alter v_w1  dc = vh*(nq gt 1)
  alter v_w2  dc = vh*(nq gt 2)
  alter v_w3  dc = vh*(nq gt 3)
  alter v_w4  dc = vh*(nq gt 4)
  alter v_w5  dc = vh*(nq gt 5)
  alter v_w6  dc = vh*(nq gt 6)
  alter v_w7  dc = vh*(nq gt 7)
  alter v_w8  dc = vh*(nq gt 8)
  alter v_w9  dc = vh*(nq gt 9)
  alter v_w10 dc = vh*(nq gt 10)
  alter v_w11 dc = vh*(nq gt 11)
  alter v_w12 dc = vh*(nq gt 12)
  alter v_w13 dc = vh*(nq gt 13)
  alter v_w14 dc = vh*(nq gt 14)
  alter v_w15 dc = vh*(nq gt 15)
  resume
  let code = code + code_step
end

* ----------------------------------------------------------------------------
* Edges
* ----------------------------------------------------------------------------
let d_ck   = vector(64)*0
let d_ckb  = vector(64)*0
let e_ck   = vector(64)*0
let e_ckb  = vector(64)*0
let s_ck   = vector(64)*0
let s_ckb  = vector(64)*0
let sq_ck  = vector(64)*0
let sq_ckb = vector(64)*0
let duty   = vector(256)*0
let i_iq   = vector(64)*0
let i_pi   = vector(64)*0
let valid  = 1
let ref    = v(src_i_p) - v(src_i_n)

echo "# code d_ck d_ckb e_ck e_ckb s_ck s_ckb sq_ck sq_ckb (ps after the ck_i rising crossing, modulo 1250)" > pi_table.txt

let crossing = 8
let code = 0
while code < 64
  let crossing = crossing + 2*(code gt 0) + 4*((code eq 16) | (code eq 32) | (code eq 48))
  let t_nominal = crossing*1.25e-9
  let t_search = t_nominal - 0.3e-9

  * A failed measurement keeps the value set here, so every edge must also
  * lie within the period around its reference.
  let t_ref = 0
  let t_d_ck = -1
  let t_d_ckb = -1
  let t_e_ck = -1
  let t_e_ckb = -1
  let t_s_ck = -1
  let t_s_ckb = -1
  let t_sq_ck = -1
  let t_sq_ckb = -1
  let f_d_ck = -1
  let f_e_ck = -1
  let f_s_ck = -1
  let f_sq_ck = -1
  let a_iq = 0
  let a_pi = 0
  meas tran t_ref when ref=0 rise=1 td=$&t_search
  let t_end = t_ref + 1.25e-9
  meas tran t_d_ck   when v(ck_d)=$half_text   rise=1 td=$&t_ref
  meas tran t_d_ckb  when v(ckb_d)=$half_text  rise=1 td=$&t_ref
  meas tran t_e_ck   when v(ck_e)=$half_text   rise=1 td=$&t_ref
  meas tran t_e_ckb  when v(ckb_e)=$half_text  rise=1 td=$&t_ref
  meas tran t_s_ck   when v(ck_s)=$half_text   rise=1 td=$&t_ref
  meas tran t_s_ckb  when v(ckb_s)=$half_text  rise=1 td=$&t_ref
  meas tran t_sq_ck  when v(ck_sq)=$half_text  rise=1 td=$&t_ref
  meas tran t_sq_ckb when v(ckb_sq)=$half_text rise=1 td=$&t_ref
  meas tran f_d_ck   when v(ck_d)=$half_text   fall=1 td=$&t_ref
  meas tran f_e_ck   when v(ck_e)=$half_text   fall=1 td=$&t_ref
  meas tran f_s_ck   when v(ck_s)=$half_text   fall=1 td=$&t_ref
  meas tran f_sq_ck  when v(ck_sq)=$half_text  fall=1 td=$&t_ref
  meas tran a_iq avg i(v_iq) from=$&t_ref to=$&t_end
  meas tran a_pi avg i(v_pi) from=$&t_ref to=$&t_end

  let row = vector(8)
  let row[0] = (t_d_ck - t_ref)*1e12
  let row[1] = (t_d_ckb - t_ref)*1e12
  let row[2] = (t_e_ck - t_ref)*1e12
  let row[3] = (t_e_ckb - t_ref)*1e12
  let row[4] = (t_s_ck - t_ref)*1e12
  let row[5] = (t_s_ckb - t_ref)*1e12
  let row[6] = (t_sq_ck - t_ref)*1e12
  let row[7] = (t_sq_ckb - t_ref)*1e12
  let high = vector(4)
  let high[0] = (f_d_ck - t_d_ck)*1e12
  let high[1] = (f_e_ck - t_e_ck)*1e12
  let high[2] = (f_s_ck - t_s_ck)*1e12
  let high[3] = (f_sq_ck - t_sq_ck)*1e12
  let high = high + period*(high lt 0)
  let ok = abs(t_ref - t_nominal) lt 20e-12
  let ok = ok & (vecmin(row) gt -50) & (vecmax(row) lt period)

  * The search interpolates across its start, so an edge up to one time
  * step before the reference can be returned. It belongs at the period end.
  let row = row + period*(row lt 0)
  let ok = ok & (vecmin(high) gt 0) & (vecmax(high) lt period)
  let valid = valid & ok

  let d_ck[code]   = row[0]
  let d_ckb[code]  = row[1]
  let e_ck[code]   = row[2]
  let e_ckb[code]  = row[3]
  let s_ck[code]   = row[4]
  let s_ckb[code]  = row[5]
  let sq_ck[code]  = row[6]
  let sq_ckb[code] = row[7]
  let duty[4*code]   = high[0]
  let duty[4*code+1] = high[1]
  let duty[4*code+2] = high[2]
  let duty[4*code+3] = high[3]
  let i_iq[code] = -a_iq*1e3
  let i_pi[code] = -a_pi*1e3
  let c0 = row[0]
  let c1 = row[1]
  let c2 = row[2]
  let c3 = row[3]
  let c4 = row[4]
  let c5 = row[5]
  let c6 = row[6]
  let c7 = row[7]
  echo "$&code $&c0 $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7" >> pi_table.txt

  let code = code + code_step
end
if code_step > 1
  if valid = 1
    echo "pi coarse sweep: codes in steps of $&code_step in pi_table.txt, no figures"
    quit 0
  end
  echo "pi sweep void: an edge was not found within its period"
  quit 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Steps are wrapped into half a period either way, including 63 to 0.
let backward = vector(64)*0
let inl_worst = 0
let dnl_worst = 0
let edge = 0
while edge < 8
  if edge = 0
    let phase = d_ck
  end
  if edge = 1
    let phase = d_ckb
  end
  if edge = 2
    let phase = e_ck
  end
  if edge = 3
    let phase = e_ckb
  end
  if edge = 4
    let phase = s_ck
  end
  if edge = 5
    let phase = s_ckb
  end
  if edge = 6
    let phase = sq_ck
  end
  if edge = 7
    let phase = sq_ckb
  end
  let unwrapped = vector(64)*0
  let unwrapped[0] = phase[0]
  let code = 0
  while code < 64
    let next = code + 1
    if next = 64
      let move = phase[0] + period - phase[63]
    else
      let move = phase[next] - phase[code]
    end
    let move = move - period*floor(move/period + 0.5)
    if move < 0
      let backward[code] = 1
    end
    let dnl = abs(move - step)*deg
    if dnl > dnl_worst
      let dnl_worst = dnl
    end
    if next < 64
      let unwrapped[next] = unwrapped[code] + move
    end
    let code = code + 1
  end
  let residue = unwrapped - step*vector(64)
  let residue = residue - mean(residue)
  let inl = vecmax(abs(residue))*deg
  if inl > inl_worst
    let inl_worst = inl
  end
  let edge = edge + 1
end
let backward_steps = mean(backward)*64

* quadrature error of e against d and sq against s, both edges
let quad_worst = 0
let pair = 0
while pair < 4
  if pair = 0
    let spread = e_ck - d_ck
  end
  if pair = 1
    let spread = e_ckb - d_ckb
  end
  if pair = 2
    let spread = sq_ck - s_ck
  end
  if pair = 3
    let spread = sq_ckb - s_ckb
  end
  let spread = spread - period/4
  let spread = spread - period*floor(spread/period + 0.5)
  let error = vecmax(abs(spread))*deg
  if error > quad_worst
    let quad_worst = error
  end
  let pair = pair + 1
end

* ck high time, the one furthest from half a period
let duty_pct = 100*duty/period
let duty_high = vecmax(duty_pct)
let duty_low = vecmin(duty_pct)
let duty_worst = duty_high
if (50 - duty_low) > (duty_high - 50)
  let duty_worst = duty_low
end

let iq_ma = mean(i_iq)
let pi_ma = mean(i_pi)

* A void sweep prints no figures, so signoff reads the rows as missing.
if valid = 1
  echo "inl_deg = $&inl_worst"
  echo "backward_steps = $&backward_steps"
  echo "dnl_max_deg = $&dnl_worst"
  echo "duty_worst_pct = $&duty_worst"
  echo "quad_error_deg = $&quad_worst"
  echo "iq_buf_ma = $&iq_ma"
  echo "pi_slice_ma = $&pi_ma"
else
  echo "pi sweep void: an edge was not found within its period"
end
.endc

.end
