* pi_spacing bench: ck to ckb spacing of every interpolator slice
* ============================================================================
* pi_spacing.sp               ck to ckb spacing, one mismatch sample
* ============================================================================

.option klu

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
v_iq      vdd_iq  0 {vdd}
v_pi      vdd_pi  0 {vdd}
v_pis     vdd_pis 0 {vdd}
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
* Each interpolator has its own sources, every line through 1 kohm.

v_cw0     ctl_cdr_w0     0 0
v_cw1     ctl_cdr_w1     0 0
v_cw2     ctl_cdr_w2     0 0
v_cw3     ctl_cdr_w3     0 0
v_cw4     ctl_cdr_w4     0 0
v_cw5     ctl_cdr_w5     0 0
v_cw6     ctl_cdr_w6     0 0
v_cw7     ctl_cdr_w7     0 0
v_cw8     ctl_cdr_w8     0 0
v_cw9     ctl_cdr_w9     0 0
v_cw10    ctl_cdr_w10    0 0
v_cw11    ctl_cdr_w11    0 0
v_cw12    ctl_cdr_w12    0 0
v_cw13    ctl_cdr_w13    0 0
v_cw14    ctl_cdr_w14    0 0
v_cw15    ctl_cdr_w15    0 0
v_csi     ctl_cdr_sgn_i  0 0
v_csq     ctl_cdr_sgn_q  0 0

v_sw0     ctl_scn_w0     0 0
v_sw1     ctl_scn_w1     0 0
v_sw2     ctl_scn_w2     0 0
v_sw3     ctl_scn_w3     0 0
v_sw4     ctl_scn_w4     0 0
v_sw5     ctl_scn_w5     0 0
v_sw6     ctl_scn_w6     0 0
v_sw7     ctl_scn_w7     0 0
v_sw8     ctl_scn_w8     0 0
v_sw9     ctl_scn_w9     0 0
v_sw10    ctl_scn_w10    0 0
v_sw11    ctl_scn_w11    0 0
v_sw12    ctl_scn_w12    0 0
v_sw13    ctl_scn_w13    0 0
v_sw14    ctl_scn_w14    0 0
v_sw15    ctl_scn_w15    0 0
v_ssi     ctl_scn_sgn_i  0 0
v_ssq     ctl_scn_sgn_q  0 0
v_sen     ctl_scan_en    0 {vdd}

r_cw0     ctl_cdr_w0     cdr_w0     1k
r_cw1     ctl_cdr_w1     cdr_w1     1k
r_cw2     ctl_cdr_w2     cdr_w2     1k
r_cw3     ctl_cdr_w3     cdr_w3     1k
r_cw4     ctl_cdr_w4     cdr_w4     1k
r_cw5     ctl_cdr_w5     cdr_w5     1k
r_cw6     ctl_cdr_w6     cdr_w6     1k
r_cw7     ctl_cdr_w7     cdr_w7     1k
r_cw8     ctl_cdr_w8     cdr_w8     1k
r_cw9     ctl_cdr_w9     cdr_w9     1k
r_cw10    ctl_cdr_w10    cdr_w10    1k
r_cw11    ctl_cdr_w11    cdr_w11    1k
r_cw12    ctl_cdr_w12    cdr_w12    1k
r_cw13    ctl_cdr_w13    cdr_w13    1k
r_cw14    ctl_cdr_w14    cdr_w14    1k
r_cw15    ctl_cdr_w15    cdr_w15    1k
r_csi     ctl_cdr_sgn_i  cdr_sgn_i  1k
r_csq     ctl_cdr_sgn_q  cdr_sgn_q  1k

r_sw0     ctl_scn_w0     scn_w0     1k
r_sw1     ctl_scn_w1     scn_w1     1k
r_sw2     ctl_scn_w2     scn_w2     1k
r_sw3     ctl_scn_w3     scn_w3     1k
r_sw4     ctl_scn_w4     scn_w4     1k
r_sw5     ctl_scn_w5     scn_w5     1k
r_sw6     ctl_scn_w6     scn_w6     1k
r_sw7     ctl_scn_w7     scn_w7     1k
r_sw8     ctl_scn_w8     scn_w8     1k
r_sw9     ctl_scn_w9     scn_w9     1k
r_sw10    ctl_scn_w10    scn_w10    1k
r_sw11    ctl_scn_w11    scn_w11    1k
r_sw12    ctl_scn_w12    scn_w12    1k
r_sw13    ctl_scn_w13    scn_w13    1k
r_sw14    ctl_scn_w14    scn_w14    1k
r_sw15    ctl_scn_w15    scn_w15    1k
r_ssi     ctl_scn_sgn_i  scn_sgn_i  1k
r_ssq     ctl_scn_sgn_q  scn_sgn_q  1k
r_sen     ctl_scan_en    scan_en    1k
r_cen     vdd            cdr_en     1k

* ----------------------------------------------------------------------------
* Clock buffers and interpolators
* ----------------------------------------------------------------------------
xiq_i     ck_i_p ck_i_n bi_p bi_n cdr_en vbn vdd_iq 0 iq_buf
xiq_q     ck_q_p ck_q_n bq_p bq_n cdr_en vbn vdd_iq 0 iq_buf

* the scan pair's own buffers, as in the lane
xiq_si    ck_i_p ck_i_n scan_i_p scan_i_n scan_en vbs vdd_iq 0 iq_buf
xiq_sq    ck_q_p ck_q_n scan_q_p scan_q_n scan_en vbs vdd_iq 0 iq_buf

* e and sq take (Q, -I), 16 codes after d and s
xpi_d     bi_p bi_n bq_p bq_n
+         cdr_w0 cdr_w1 cdr_w2 cdr_w3 cdr_w4 cdr_w5 cdr_w6 cdr_w7
+         cdr_w8 cdr_w9 cdr_w10 cdr_w11 cdr_w12 cdr_w13 cdr_w14 cdr_w15
+         cdr_sgn_i cdr_sgn_q cdr_en vbn ck_d ckb_d vdd_pi 0 pi_slice
xpi_e     bq_p bq_n bi_n bi_p
+         cdr_w0 cdr_w1 cdr_w2 cdr_w3 cdr_w4 cdr_w5 cdr_w6 cdr_w7
+         cdr_w8 cdr_w9 cdr_w10 cdr_w11 cdr_w12 cdr_w13 cdr_w14 cdr_w15
+         cdr_sgn_i cdr_sgn_q cdr_en vbn ck_e ckb_e vdd_pi 0 pi_slice
xpi_s     scan_i_p scan_i_n scan_q_p scan_q_n
+         scn_w0 scn_w1 scn_w2 scn_w3 scn_w4 scn_w5 scn_w6 scn_w7
+         scn_w8 scn_w9 scn_w10 scn_w11 scn_w12 scn_w13 scn_w14 scn_w15
+         scn_sgn_i scn_sgn_q scan_en vbs ck_s ckb_s vdd_pis 0 pi_slice
xpi_sq    scan_q_p scan_q_n scan_i_n scan_i_p
+         scn_w0 scn_w1 scn_w2 scn_w3 scn_w4 scn_w5 scn_w6 scn_w7
+         scn_w8 scn_w9 scn_w10 scn_w11 scn_w12 scn_w13 scn_w14 scn_w15
+         scn_sgn_i scn_sgn_q scan_en vbs ck_sq ckb_sq vdd_pis 0 pi_slice

* ----------------------------------------------------------------------------
* Clock loads
* ----------------------------------------------------------------------------
* The clocked devices of one StrongARM and its drawn clock wiring (10 fF in
* its extraction), with the nodes they switch held at the rail they
* precharge to
.subckt sa_clock ck vdd vss
xtail     vss ck vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+         ad=1.45 as=2.9 pd=10.58 ps=21.16
xpr_p     vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+         ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr_n     vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+         ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_p     vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+         ad=0.87 as=1.74 pd=6.58 ps=13.16
xpd_n     vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+         ad=0.87 as=1.74 pd=6.58 ps=13.16
c_wire    ck vss 10f
.ends sa_clock

* slicers
xsa_d0    ck_d  vdd 0 sa_clock
xsa_d1    ckb_d vdd 0 sa_clock
xsa_e0    ck_e  vdd 0 sa_clock
xsa_e1    ckb_e vdd 0 sa_clock
xsa_s     ck_s  vdd 0 sa_clock

* the lane's dummy slicer on ck_sq
xsa_sq    ck_sq vdd 0 sa_clock

* Deserialiser clock pins at 10 fF each: two clock gates and a control
* buffer on each CDR phase, the scan retiming delay cell on ckb_sq
c_des_ck_d    ck_d   0 30f
c_des_ckb_d   ckb_d  0 30f
c_des_ck_e    ck_e   0 30f
c_des_ckb_e   ckb_e  0 30f
c_des_ckb_sq  ckb_sq 0 10f

* the lane's copy of that pin and its route on ckb_s
c_des_ckb_s   ckb_s  0 10f
c_rt_ckb_s    ckb_s  0 15f

* lane routing, as estimated in rx_lane.sp
c_rt_ck_d     ck_d   0 20f
c_rt_ckb_d    ckb_d  0 20f
c_rt_ck_e     ck_e   0 20f
c_rt_ckb_e    ckb_e  0 20f
c_rt_ck_s     ck_s   0 10f
c_rt_ck_sq    ck_sq  0 15f
c_rt_ckb_sq   ckb_sq 0 15f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Code 0 from the operating point, code 8 from the middle of window 10, late
* enough that every ckb of window 8 has risen. The spacing is measured in
* windows 7 and 8 at code 0 and in windows 14 and 15 at code 8, after the
* edges have settled from the step, and each slice prints the mean of the
* four. Each ck is searched from 100 ps before the reference and again from
* 100 ps earlier if it is read within guard of that start, because ngspice's
* meas misreads a crossing in the first two time steps after td.
.control
set num_threads=1
save v(ck_d) v(ckb_d) v(ck_e) v(ckb_e) v(ck_s) v(ckb_s) v(ck_sq) v(ckb_sq)
+    v(src_i_p) v(src_i_n) v(vdd)

op
let vdd_op = v(vdd)
set vdd_text = "$&vdd_op"
destroy $curplot

setplot const
let vh     = $vdd_text
let half   = vh/2
set half_text = "$&half"
let period = 1250
let tclk   = 1.25e-9
let guard  = 50e-12

let t_apply = 10.5*tclk
stop when time = $&t_apply
tran 20p 21.1n
let bit = 0
while bit < 8
  set source = v_cw$&bit
  alter $source dc = vh
  set source = v_sw$&bit
  alter $source dc = vh
  let bit = bit + 1
end
resume

let ref = v(src_i_p) - v(src_i_n)
let windows = vector(4)
let windows[0] = 7
let windows[1] = 8
let windows[2] = 14
let windows[3] = 15
let spacing = vector(16)*0
let valid = 1
let index = 0
while index < 4
  let t_nominal = windows[index]*tclk
  let t_search = t_nominal - 0.3e-9
  let t_ref = 0
  meas tran t_ref when ref=0 rise=1 td=$&t_search
  let valid = valid & (abs(t_ref - t_nominal) lt 20e-12)
  let t_start = t_ref - 0.1e-9
  let t_guard = t_start + guard
  let t_again = t_start - 0.1e-9
  let slice = 0
  foreach name d e s sq
    let t_ck = -1
    let t_ckb = -1
    meas tran t_ck  when v(ck_$name)=$half_text  rise=1 td=$&t_start
    if t_ck < t_guard
      let t_ck = -1
      meas tran t_ck when v(ck_$name)=$half_text rise=1 td=$&t_again
    end
    meas tran t_ckb when v(ckb_$name)=$half_text rise=1 td=$&t_ck
    let gap = (t_ckb - t_ck)*1e12
    let valid = valid & (t_ck gt t_again) & (gap gt 0) & (gap lt period)
    let spacing[4*slice + index] = gap - period/2
    let slice = slice + 1
  end
  let index = index + 1
end

* signed, so that a 3 sigma statistic can be taken over samples
if valid = 1
  let mean_gap = vector(4)
  let slice = 0
  while slice < 4
    let mean_gap[slice] = mean(spacing[4*slice,4*slice+3])
    let slice = slice + 1
  end
  let gap_d  = mean_gap[0]
  let gap_e  = mean_gap[1]
  let gap_s  = mean_gap[2]
  let gap_sq = mean_gap[3]
  echo "spacing_d_ps = $&gap_d"
  echo "spacing_e_ps = $&gap_e"
  echo "spacing_s_ps = $&gap_s"
  echo "spacing_sq_ps = $&gap_sq"
else
  echo "pi_spacing void: a clock edge was not found"
end
.endc

.end
