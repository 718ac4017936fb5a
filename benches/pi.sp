* pi bench: interpolator phase table, quadrant crossings and scan_en steps
* ============================================================================
* pi.sp                       Interpolator phase table and CDR disturbances
* ============================================================================

.option klu

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
v_iq      vdd_iq  0 {vdd}
v_pi      vdd_pi  0 {vdd}
v_pis     vdd_pis 0 {vdd}
v_iqs     vdd_iqs 0 {vdd}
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

* The scan pair has buffers of its own, as in the lane, on a supply of their
* own so that iq_buf_ma stays the CDR buffers' current.
xiq_si    ck_i_p ck_i_n scan_i_p scan_i_n scan_en vbs vdd_iqs 0 iq_buf
xiq_sq    ck_q_p ck_q_n scan_q_p scan_q_n scan_en vbs vdd_iqs 0 iq_buf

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

* The lane's dummy slicer on ck_sq, so that ck_sq follows ck_s by a quarter
* period. Without it sq - s read 19.6 ps early on ck.
xsa_sq    ck_sq vdd 0 sa_clock

* Deserialiser clock pins at 10 fF each: two clock gates and a control
* buffer on each CDR phase, the scan retiming delay cell on ckb_sq
c_des_ck_d    ck_d   0 30f
c_des_ckb_d   ckb_d  0 30f
c_des_ck_e    ck_e   0 30f
c_des_ckb_e   ckb_e  0 30f
c_des_ckb_sq  ckb_sq 0 10f

* the lane's copy of that pin and its route on ckb_s, which clocks nothing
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
* Schedule
* ----------------------------------------------------------------------------
* The run is one transient, stopped at each event to alter the control
* sources. Window n is the period from the n-th rising ck_i crossing (n T).
*
* Code sweep: both interpolators step through the codes together. A code is
* applied at the start of one window and measured two windows later, because
* the edges ring for about 2 ns after a step (6 ps at 0.6 ns, 2 ps at 1.4 ns,
* under 0.4 ps after 2.2 ns at tt). Code 0 gets twelve windows from the
* operating point, and codes 16, 32 and 48 four more for the converters to
* settle after a sign flip.
*
* Quadrant crossings: the CDR code jumps to 8 and settles for eleven windows,
* then is held there while the scan code steps 15 to 16, 31 to 32, 47 to 48
* and 63 to 0, each step a quarter period later in its window than the one
* before. The CDR edges of the four windows after a step are compared with
* those of the window before it.
*
* scan_en: with both codes held, scan_en falls and rises 20 ns later, and the
* CDR edges of the 16 windows after each step are compared with the window
* before it.
*
* The lane bench needs only a coarse table to pick its CDR code, so it sets
* pi_code_step in its run's .spiceinit: every pi_code_step-th code is swept,
* the table holds only those rows, and neither the disturbance cases nor any
* figure is run. The step must divide 16, so the sign flips stay in the sweep.
* pi_hold_windows in .spiceinit holds each code for that many windows instead
* of three and measures the last, a check that the sweep has settled. It too
* writes the table alone.
*
* Edge search: ngspice's meas misreads a crossing that lies within the first
* two time steps after td (10 ps early at tt) or skips it. Every edge is
* searched from 100 ps before its reference, and a crossing read less than
* guard after that start is rejected and searched again from 100 ps earlier.
.control
set num_threads=1
save v(ck_d) v(ckb_d) v(ck_e) v(ckb_e) v(ck_s) v(ckb_s) v(ck_sq) v(ckb_sq)
+    v(src_i_p) v(src_i_n) v(vdd) i(v_iq) i(v_iqs) i(v_pi) i(v_pis)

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
let tclk   = 1.25e-9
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
let hold = 3
if $?pi_hold_windows
  let hold = $pi_hold_windows
end
if hold < 2
  echo "pi sweep void: pi_hold_windows must be at least 2"
  quit 1
end
let coarse = (code_step gt 1) | (hold ne 3)
let cdr_hold = 8
let guard = 50e-12

* events: time, CDR code, scan code, scan_en
let ev_t    = vector(100)*0
let ev_cdr  = vector(100)*0
let ev_scan = vector(100)*0
let ev_en   = vector(100)*0 + 1
let events  = 0

let crossing = 12
let code = code_step
while code < 64
  let ev_t[events]    = (crossing + 1)*tclk
  let ev_cdr[events]  = code
  let ev_scan[events] = code
  let events = events + 1
  let crossing = crossing + hold + 4*((code eq 16) | (code eq 32) | (code eq 48))
  let code = code + code_step
end
let sweep_last = crossing
let t_stop = (crossing + 1)*tclk + 0.05e-9

* windows of the disturbance cases and the window each is compared with
let case_win  = vector(64)*0
let case_base = vector(64)*0
let case_kind = vector(64)*0
let cases = 0
if coarse = 0
  let ev_t[events]    = (sweep_last + 1)*tclk
  let ev_cdr[events]  = cdr_hold
  let ev_scan[events] = 15
  let events = events + 1
  let base = sweep_last + 12
  let crossing_step = 0
  while crossing_step < 4
    let ev_t[events]    = (base + 1 + crossing_step/4)*tclk
    let ev_cdr[events]  = cdr_hold
    let ev_scan[events] = 16*(crossing_step + 1) - 64*(crossing_step eq 3)
    let events = events + 1
    let offset = 0
    while offset < 5
      let case_win[cases]  = base + offset
      let case_base[cases] = base
      let case_kind[cases] = 1
      let cases = cases + 1
      let offset = offset + 1
    end
    if crossing_step < 3
      let ev_t[events]    = (base + 5)*tclk
      let ev_cdr[events]  = cdr_hold
      let ev_scan[events] = 16*(crossing_step + 1) + 15
      let events = events + 1
      let base = base + 7
    end
    let crossing_step = crossing_step + 1
  end

  let base = base + 7
  let toggle = 0
  while toggle < 2
    let ev_t[events]    = (base + 1 + 1/8)*tclk
    let ev_cdr[events]  = cdr_hold
    let ev_scan[events] = 0
    let ev_en[events]   = toggle
    let events = events + 1
    let offset = 0
    while offset < 17
      let case_win[cases]  = base + offset
      let case_base[cases] = base
      let case_kind[cases] = 2
      let cases = cases + 1
      let offset = offset + 1
    end
    let base = base + 16
    let toggle = toggle + 1
  end
  let en_off_first = base - 24
  let en_off_last  = base - 16
  let t_stop = (base + 1)*tclk + 0.05e-9
end

let event = 0
while event < events
  let t_event = ev_t[event]
  stop when time = $&t_event
  let event = event + 1
end

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* code 0, scan_en high is the netlist state of the control sources
tran 20p $&t_stop
let event = 0
while event < events
  let code = ev_cdr[event]
  let quad = floor(code/16)
  let on_q = code - 16*quad
  if (quad = 1) | (quad = 3)
    let on_q = 16 - on_q
  end
  alter v_csi dc = vh*((quad eq 1) | (quad eq 2))
  alter v_csq dc = vh*(quad ge 2)
  let bit = 0
  while bit < 16
    set source = v_cw$&bit
    alter $source dc = vh*(on_q gt bit)
    let bit = bit + 1
  end

  let code = ev_scan[event]
  let quad = floor(code/16)
  let on_q = code - 16*quad
  if (quad = 1) | (quad = 3)
    let on_q = 16 - on_q
  end
  alter v_ssi dc = vh*((quad eq 1) | (quad eq 2))
  alter v_ssq dc = vh*(quad ge 2)
  let bit = 0
  while bit < 16
    set source = v_sw$&bit
    alter $source dc = vh*(on_q gt bit)
    let bit = bit + 1
  end
  alter v_sen dc = vh*ev_en[event]
  resume
  let event = event + 1
end

* ----------------------------------------------------------------------------
* Phase table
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
let i_iqs  = vector(64)*0
let valid  = 1
let ref    = v(src_i_p) - v(src_i_n)

echo "# code d_ck d_ckb e_ck e_ckb s_ck s_ckb sq_ck sq_ckb (ps after the ck_i rising crossing, modulo 1250)" > pi_table.txt

let crossing = 12
let code = 0
while code < 64
  let crossing = crossing + hold*(code gt 0) + 4*((code eq 16) | (code eq 32) | (code eq 48))
  let t_nominal = crossing*tclk
  let t_search = t_nominal - 0.3e-9

  * A failed measurement keeps the value set here, so every edge must also
  * lie within the period around its reference.
  let t_ref = 0
  let a_iq = 0
  let a_pi = 0
  let a_pis = 0
  let a_iqs = 0
  meas tran t_ref when ref=0 rise=1 td=$&t_search
  let t_end = t_ref + tclk
  let t_start = t_ref - 0.1e-9
  let t_guard = t_start + guard
  let t_again = t_start - 0.1e-9
  let edges = vector(8)
  let slot = 0
  foreach name ck_d ckb_d ck_e ckb_e ck_s ckb_s ck_sq ckb_sq
    let t_edge = -1
    meas tran t_edge when v($name)=$half_text rise=1 td=$&t_start
    if t_edge < t_guard
      let t_edge = -1
      meas tran t_edge when v($name)=$half_text rise=1 td=$&t_again
    end
    let edges[slot] = t_edge
    let slot = slot + 1
  end

  * A late rise takes the low time before it, so that no edge used for the
  * duty cycle lies beyond the next code's step.
  let falls = vector(4)
  let slot = 0
  foreach name ck_d ck_e ck_s ck_sq
    let t_rise = edges[2*slot]
    let t_back = t_rise - 0.75*tclk*(t_rise gt (t_ref + tclk/2))
    let t_fall = -1
    meas tran t_fall when v($name)=$half_text fall=1 td=$&t_back
    let falls[slot] = t_fall
    let slot = slot + 1
  end
  meas tran a_iq  avg i(v_iq)  from=$&t_ref to=$&t_end
  meas tran a_pi  avg i(v_pi)  from=$&t_ref to=$&t_end
  meas tran a_pis avg i(v_pis) from=$&t_ref to=$&t_end
  meas tran a_iqs avg i(v_iqs) from=$&t_ref to=$&t_end

  let row = (edges - t_ref)*1e12
  let high = vector(4)
  let high[0] = (falls[0] - edges[0])*1e12
  let high[1] = (falls[1] - edges[2])*1e12
  let high[2] = (falls[2] - edges[4])*1e12
  let high[3] = (falls[3] - edges[6])*1e12
  let high = high + period*(high lt 0)
  let ok = abs(t_ref - t_nominal) lt 20e-12
  let ok = ok & (vecmin(row) gt -250) & (vecmax(row) lt period)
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
  let i_pi[code] = -(a_pi + a_pis)*1e3
  let i_iqs[code] = -a_iqs*1e3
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
if coarse = 1
  if valid = 1
    echo "pi coarse sweep: codes in steps of $&code_step, each held $&hold windows, in pi_table.txt, no figures"
    quit 0
  end
  echo "pi sweep void: an edge was not found within its period"
  quit 1
end

* ----------------------------------------------------------------------------
* CDR edges in the disturbance cases
* ----------------------------------------------------------------------------
let case_d_ck  = vector(64)*0
let case_d_ckb = vector(64)*0
let case_e_ck  = vector(64)*0
let case_e_ckb = vector(64)*0
let move_quadrant = 0
let move_scan_en  = 0
let index = 0
while index < cases
  let t_nominal = case_win[index]*tclk
  let t_search = t_nominal - 0.3e-9
  let t_ref = 0
  meas tran t_ref when ref=0 rise=1 td=$&t_search
  let t_start = t_ref - 0.1e-9
  let t_guard = t_start + guard
  let t_again = t_start - 0.1e-9
  let row = vector(4)
  let slot = 0
  foreach name ck_d ckb_d ck_e ckb_e
    let t_edge = -1
    meas tran t_edge when v($name)=$half_text rise=1 td=$&t_start
    if t_edge < t_guard
      let t_edge = -1
      meas tran t_edge when v($name)=$half_text rise=1 td=$&t_again
    end
    let row[slot] = (t_edge - t_ref)*1e12
    let slot = slot + 1
  end
  let ok = abs(t_ref - t_nominal) lt 20e-12
  let ok = ok & (vecmin(row) gt -250) & (vecmax(row) lt period)
  let valid = valid & ok
  let row = row + period*(row lt 0)
  let case_d_ck[index]  = row[0]
  let case_d_ckb[index] = row[1]
  let case_e_ck[index]  = row[2]
  let case_e_ckb[index] = row[3]

  let base = case_base[index]
  let first = index - (case_win[index] - base)
  let moves = vector(4)
  let moves[0] = row[0] - case_d_ck[first]
  let moves[1] = row[1] - case_d_ckb[first]
  let moves[2] = row[2] - case_e_ck[first]
  let moves[3] = row[3] - case_e_ckb[first]
  let moves = moves - period*floor(moves/period + 0.5)
  let worst = vecmax(abs(moves))
  if (case_kind[index] = 1) & (worst > move_quadrant)
    let move_quadrant = worst
  end
  if (case_kind[index] = 2) & (worst > move_scan_en)
    let move_scan_en = worst
  end
  let index = index + 1
end

* scan pair and scan buffer supplies with scan_en low, after the first 10 ns
let t_from = en_off_first*tclk
let t_to   = en_off_last*tclk
let a_off = 1
let a_off_buf = 1
let a_cdr = 1
meas tran a_off avg i(v_pis) from=$&t_from to=$&t_to
meas tran a_off_buf avg i(v_iqs) from=$&t_from to=$&t_to
meas tran a_cdr avg i(v_pi)  from=$&t_from to=$&t_to
let scan_off_ua = -(a_off + a_off_buf)*1e6
let cdr_pair_ma = -a_cdr*1e3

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

* Rising ckb against the rising ck half a period earlier. In the CDR pair
* both edges clock slicers. In the scan pair ck_s and ck_sq carry a slicer
* each and ckb_s and ckb_sq a deserialiser pin each, so its spacing is set
* by that imbalance and printed apart.
let spacing_cdr = 0
let spacing_scan = 0
let slice = 0
while slice < 4
  if slice = 0
    let spacing = d_ckb - d_ck
  end
  if slice = 1
    let spacing = e_ckb - e_ck
  end
  if slice = 2
    let spacing = s_ckb - s_ck
  end
  if slice = 3
    let spacing = sq_ckb - sq_ck
  end
  let spacing = spacing - period/2
  let spacing = spacing - period*floor(spacing/period + 0.5)
  let error = vecmax(abs(spacing))
  if (slice < 2) & (error > spacing_cdr)
    let spacing_cdr = error
  end
  if (slice > 1) & (error > spacing_scan)
    let spacing_scan = error
  end
  let slice = slice + 1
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
let iq_scan_ma = mean(i_iqs)
let pi_ma = mean(i_pi)

* A void run prints no figures, so signoff reads the rows as missing.
if valid = 1
  echo "inl_deg = $&inl_worst"
  echo "backward_steps = $&backward_steps"
  echo "dnl_max_deg = $&dnl_worst"
  echo "duty_worst_pct = $&duty_worst"
  echo "quad_error_deg = $&quad_worst"
  echo "ckb_spacing_ps = $&spacing_cdr"
  echo "ckb_spacing_scan_ps = $&spacing_scan"
  echo "cdr_move_quadrant_ps = $&move_quadrant"
  echo "cdr_move_scan_en_ps = $&move_scan_en"
  echo "iq_buf_ma = $&iq_ma"
  echo "iq_buf_scan_ma = $&iq_scan_ma"
  echo "pi_slice_ma = $&pi_ma"
  echo "cdr_pair_ma = $&cdr_pair_ma"
  echo "scan_pair_off_ua = $&scan_off_ua"
else
  echo "pi run void: an edge was not found within its period"
end
.endc

.end
