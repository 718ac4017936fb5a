* slicer: offset, trim search and trim range of five strongarm slicers
* ============================================================================
* slicer.sp                   Slicer offset and trim search
* ============================================================================

vdd       vdd     0    {vdd}
vss       vss     0    0

* threshold DAC midpoint
vmid      mid     0    1.2

* clock
* Starts high so that the first phase of every run is a real precharge.
vck       cks     0    pulse({vdd} 0 0.1n 50p 50p 0.575n 1.25n)

* ----------------------------------------------------------------------------
* Slicer 0
* ----------------------------------------------------------------------------
vp0       sp0     0    1.2
vn0       sn0     0    1.2
rp0       sp0     ip0  600
rn0       sn0     in0  600
rtp0      mid     tp0  600
rtn0      mid     tn0  600
xcb0      cks vss vss vdd vdd ck0 sky130_fd_sc_hd__clkbuf_4
vt0_0     ts0_0   0    0
rt0_0     ts0_0   t0_0  1k
vt0_1     ts0_1   0    0
rt0_1     ts0_1   t0_1  1k
vt0_2     ts0_2   0    0
rt0_2     ts0_2   t0_2  1k
vt0_3     ts0_3   0    0
rt0_3     ts0_3   t0_3  1k
vt0_4     ts0_4   0    0
rt0_4     ts0_4   t0_4  1k
vt0_5     ts0_5   0    0
rt0_5     ts0_5   t0_5  1k
vt0_6     ts0_6   0    0
rt0_6     ts0_6   t0_6  1k
xs0       ip0 in0 tp0 tn0 ck0 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6
+         q0 qb0 vdd vss strongarm
xff0      vss q0 vss vss vdd vdd qo0 sky130_fd_sc_hd__dfxtp_1
cw0       q0      0    15f

* ----------------------------------------------------------------------------
* Slicer 1
* ----------------------------------------------------------------------------
vp1       sp1     0    1.2
vn1       sn1     0    1.2
rp1       sp1     ip1  600
rn1       sn1     in1  600
rtp1      mid     tp1  600
rtn1      mid     tn1  600
xcb1      cks vss vss vdd vdd ck1 sky130_fd_sc_hd__clkbuf_4
vt1_0     ts1_0   0    0
rt1_0     ts1_0   t1_0  1k
vt1_1     ts1_1   0    0
rt1_1     ts1_1   t1_1  1k
vt1_2     ts1_2   0    0
rt1_2     ts1_2   t1_2  1k
vt1_3     ts1_3   0    0
rt1_3     ts1_3   t1_3  1k
vt1_4     ts1_4   0    0
rt1_4     ts1_4   t1_4  1k
vt1_5     ts1_5   0    0
rt1_5     ts1_5   t1_5  1k
vt1_6     ts1_6   0    0
rt1_6     ts1_6   t1_6  1k
xs1       ip1 in1 tp1 tn1 ck1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6
+         q1 qb1 vdd vss strongarm
xff1      vss q1 vss vss vdd vdd qo1 sky130_fd_sc_hd__dfxtp_1
cw1       q1      0    15f

* ----------------------------------------------------------------------------
* Slicer 2
* ----------------------------------------------------------------------------
vp2       sp2     0    1.2
vn2       sn2     0    1.2
rp2       sp2     ip2  600
rn2       sn2     in2  600
rtp2      mid     tp2  600
rtn2      mid     tn2  600
xcb2      cks vss vss vdd vdd ck2 sky130_fd_sc_hd__clkbuf_4
vt2_0     ts2_0   0    0
rt2_0     ts2_0   t2_0  1k
vt2_1     ts2_1   0    0
rt2_1     ts2_1   t2_1  1k
vt2_2     ts2_2   0    0
rt2_2     ts2_2   t2_2  1k
vt2_3     ts2_3   0    0
rt2_3     ts2_3   t2_3  1k
vt2_4     ts2_4   0    0
rt2_4     ts2_4   t2_4  1k
vt2_5     ts2_5   0    0
rt2_5     ts2_5   t2_5  1k
vt2_6     ts2_6   0    0
rt2_6     ts2_6   t2_6  1k
xs2       ip2 in2 tp2 tn2 ck2 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6
+         q2 qb2 vdd vss strongarm
xff2      vss q2 vss vss vdd vdd qo2 sky130_fd_sc_hd__dfxtp_1
cw2       q2      0    15f

* ----------------------------------------------------------------------------
* Slicer 3
* ----------------------------------------------------------------------------
vp3       sp3     0    1.2
vn3       sn3     0    1.2
rp3       sp3     ip3  600
rn3       sn3     in3  600
rtp3      mid     tp3  600
rtn3      mid     tn3  600
xcb3      cks vss vss vdd vdd ck3 sky130_fd_sc_hd__clkbuf_4
vt3_0     ts3_0   0    0
rt3_0     ts3_0   t3_0  1k
vt3_1     ts3_1   0    0
rt3_1     ts3_1   t3_1  1k
vt3_2     ts3_2   0    0
rt3_2     ts3_2   t3_2  1k
vt3_3     ts3_3   0    0
rt3_3     ts3_3   t3_3  1k
vt3_4     ts3_4   0    0
rt3_4     ts3_4   t3_4  1k
vt3_5     ts3_5   0    0
rt3_5     ts3_5   t3_5  1k
vt3_6     ts3_6   0    0
rt3_6     ts3_6   t3_6  1k
xs3       ip3 in3 tp3 tn3 ck3 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6
+         q3 qb3 vdd vss strongarm
xff3      vss q3 vss vss vdd vdd qo3 sky130_fd_sc_hd__dfxtp_1
cw3       q3      0    15f

* ----------------------------------------------------------------------------
* Slicer 4
* ----------------------------------------------------------------------------
vp4       sp4     0    1.2
vn4       sn4     0    1.2
rp4       sp4     ip4  600
rn4       sn4     in4  600
rtp4      mid     tp4  600
rtn4      mid     tn4  600
xcb4      cks vss vss vdd vdd ck4 sky130_fd_sc_hd__clkbuf_4
vt4_0     ts4_0   0    0
rt4_0     ts4_0   t4_0  1k
vt4_1     ts4_1   0    0
rt4_1     ts4_1   t4_1  1k
vt4_2     ts4_2   0    0
rt4_2     ts4_2   t4_2  1k
vt4_3     ts4_3   0    0
rt4_3     ts4_3   t4_3  1k
vt4_4     ts4_4   0    0
rt4_4     ts4_4   t4_4  1k
vt4_5     ts4_5   0    0
rt4_5     ts4_5   t4_5  1k
vt4_6     ts4_6   0    0
rt4_6     ts4_6   t4_6  1k
xs4       ip4 in4 tp4 tn4 ck4 t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6
+         q4 qb4 vdd vss strongarm
xff4      vss q4 vss vss vdd vdd qo4 sky130_fd_sc_hd__dfxtp_1
cw4       q4      0    15f

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
set num_threads=1
setplot const
let decision = vector(5)
let vdd_run = 1.8
let zero = vector(5)*0

* untrimmed offset
let magnitude = abs(zero[0])
alter vt0_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt0_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt0_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt0_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt0_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt0_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt0_6 dc = (zero[0] lt 0)*vdd_run
let magnitude = abs(zero[1])
alter vt1_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt1_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt1_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt1_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt1_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt1_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt1_6 dc = (zero[1] lt 0)*vdd_run
let magnitude = abs(zero[2])
alter vt2_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt2_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt2_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt2_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt2_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt2_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt2_6 dc = (zero[2] lt 0)*vdd_run
let magnitude = abs(zero[3])
alter vt3_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt3_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt3_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt3_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt3_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt3_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt3_6 dc = (zero[3] lt 0)*vdd_run
let magnitude = abs(zero[4])
alter vt4_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt4_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt4_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt4_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt4_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt4_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt4_6 dc = (zero[4] lt 0)*vdd_run
let low = vector(5)*0 - 0.2048
let high = vector(5)*0 + 0.2048
let step = 0
while step < 12
  let middle = (low + high)/2
  alter vp0 dc = 1.2 + middle[0]/2
  alter vn0 dc = 1.2 - middle[0]/2
  alter vp1 dc = 1.2 + middle[1]/2
  alter vn1 dc = 1.2 - middle[1]/2
  alter vp2 dc = 1.2 + middle[2]/2
  alter vn2 dc = 1.2 - middle[2]/2
  alter vp3 dc = 1.2 + middle[3]/2
  alter vn3 dc = 1.2 - middle[3]/2
  alter vp4 dc = 1.2 + middle[4]/2
  alter vn4 dc = 1.2 - middle[4]/2
  tran 10p 1.4n
  let decision[0] = (v(q0)[length(v(q0))-1] gt v(qb0)[length(v(q0))-1])
  let decision[1] = (v(q1)[length(v(q1))-1] gt v(qb1)[length(v(q1))-1])
  let decision[2] = (v(q2)[length(v(q2))-1] gt v(qb2)[length(v(q2))-1])
  let decision[3] = (v(q3)[length(v(q3))-1] gt v(qb3)[length(v(q3))-1])
  let decision[4] = (v(q4)[length(v(q4))-1] gt v(qb4)[length(v(q4))-1])
  let vdd_run = v(vdd)[0]
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  let high = decision*middle + (1 - decision)*high
  let low = decision*low + (1 - decision)*middle
  let step = step + 1
end
let untrimmed = (low + high)/2*1000

* bang-bang trim search at zero input
* q high at zero input means a negative offset, so the code moves up.
let code = vector(5)*0
let first = vector(5)*0 - 1
let done = vector(5)*0
let chosen = vector(5)*0
let round = 0
alter vp0 dc = 1.2 + zero[0]/2
alter vn0 dc = 1.2 - zero[0]/2
alter vp1 dc = 1.2 + zero[1]/2
alter vn1 dc = 1.2 - zero[1]/2
alter vp2 dc = 1.2 + zero[2]/2
alter vn2 dc = 1.2 - zero[2]/2
alter vp3 dc = 1.2 + zero[3]/2
alter vn3 dc = 1.2 - zero[3]/2
alter vp4 dc = 1.2 + zero[4]/2
alter vn4 dc = 1.2 - zero[4]/2
while round < 64
  let magnitude = abs(code[0])
  alter vt0_0 dc = (floor(magnitude/1) % 2)*vdd_run
  alter vt0_1 dc = (floor(magnitude/2) % 2)*vdd_run
  alter vt0_2 dc = (floor(magnitude/4) % 2)*vdd_run
  alter vt0_3 dc = (floor(magnitude/8) % 2)*vdd_run
  alter vt0_4 dc = (floor(magnitude/16) % 2)*vdd_run
  alter vt0_5 dc = (floor(magnitude/32) % 2)*vdd_run
  alter vt0_6 dc = (code[0] lt 0)*vdd_run
  let magnitude = abs(code[1])
  alter vt1_0 dc = (floor(magnitude/1) % 2)*vdd_run
  alter vt1_1 dc = (floor(magnitude/2) % 2)*vdd_run
  alter vt1_2 dc = (floor(magnitude/4) % 2)*vdd_run
  alter vt1_3 dc = (floor(magnitude/8) % 2)*vdd_run
  alter vt1_4 dc = (floor(magnitude/16) % 2)*vdd_run
  alter vt1_5 dc = (floor(magnitude/32) % 2)*vdd_run
  alter vt1_6 dc = (code[1] lt 0)*vdd_run
  let magnitude = abs(code[2])
  alter vt2_0 dc = (floor(magnitude/1) % 2)*vdd_run
  alter vt2_1 dc = (floor(magnitude/2) % 2)*vdd_run
  alter vt2_2 dc = (floor(magnitude/4) % 2)*vdd_run
  alter vt2_3 dc = (floor(magnitude/8) % 2)*vdd_run
  alter vt2_4 dc = (floor(magnitude/16) % 2)*vdd_run
  alter vt2_5 dc = (floor(magnitude/32) % 2)*vdd_run
  alter vt2_6 dc = (code[2] lt 0)*vdd_run
  let magnitude = abs(code[3])
  alter vt3_0 dc = (floor(magnitude/1) % 2)*vdd_run
  alter vt3_1 dc = (floor(magnitude/2) % 2)*vdd_run
  alter vt3_2 dc = (floor(magnitude/4) % 2)*vdd_run
  alter vt3_3 dc = (floor(magnitude/8) % 2)*vdd_run
  alter vt3_4 dc = (floor(magnitude/16) % 2)*vdd_run
  alter vt3_5 dc = (floor(magnitude/32) % 2)*vdd_run
  alter vt3_6 dc = (code[3] lt 0)*vdd_run
  let magnitude = abs(code[4])
  alter vt4_0 dc = (floor(magnitude/1) % 2)*vdd_run
  alter vt4_1 dc = (floor(magnitude/2) % 2)*vdd_run
  alter vt4_2 dc = (floor(magnitude/4) % 2)*vdd_run
  alter vt4_3 dc = (floor(magnitude/8) % 2)*vdd_run
  alter vt4_4 dc = (floor(magnitude/16) % 2)*vdd_run
  alter vt4_5 dc = (floor(magnitude/32) % 2)*vdd_run
  alter vt4_6 dc = (code[4] lt 0)*vdd_run
  tran 10p 1.4n
  let decision[0] = (v(q0)[length(v(q0))-1] gt v(qb0)[length(v(q0))-1])
  let decision[1] = (v(q1)[length(v(q1))-1] gt v(qb1)[length(v(q1))-1])
  let decision[2] = (v(q2)[length(v(q2))-1] gt v(qb2)[length(v(q2))-1])
  let decision[3] = (v(q3)[length(v(q3))-1] gt v(qb3)[length(v(q3))-1])
  let decision[4] = (v(q4)[length(v(q4))-1] gt v(qb4)[length(v(q4))-1])
  let vdd_run = v(vdd)[0]
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  if round = 0
    let first = decision
  end
  let flipped = (decision ne first)*(1 - done)
  let chosen = flipped*code + (1 - flipped)*chosen
  let done = done + flipped
  let move = (1 - done)*(2*first - 1)
  let code = code + move
  let code = (code gt 63)*63 + (code lt -63)*(-63) + (code le 63)*(code ge -63)*code
  let round = round + 1
  if vecmin(done) > 0
    let round = 99
  end
end
* a slicer that never flips keeps its end code and shows as a large residual
let chosen = done*chosen + (1 - done)*code

* residual offset
let magnitude = abs(chosen[0])
alter vt0_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt0_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt0_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt0_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt0_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt0_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt0_6 dc = (chosen[0] lt 0)*vdd_run
let magnitude = abs(chosen[1])
alter vt1_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt1_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt1_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt1_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt1_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt1_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt1_6 dc = (chosen[1] lt 0)*vdd_run
let magnitude = abs(chosen[2])
alter vt2_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt2_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt2_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt2_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt2_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt2_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt2_6 dc = (chosen[2] lt 0)*vdd_run
let magnitude = abs(chosen[3])
alter vt3_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt3_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt3_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt3_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt3_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt3_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt3_6 dc = (chosen[3] lt 0)*vdd_run
let magnitude = abs(chosen[4])
alter vt4_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt4_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt4_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt4_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt4_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt4_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt4_6 dc = (chosen[4] lt 0)*vdd_run
let low = vector(5)*0 - 0.0512
let high = vector(5)*0 + 0.0512
let step = 0
while step < 10
  let middle = (low + high)/2
  alter vp0 dc = 1.2 + middle[0]/2
  alter vn0 dc = 1.2 - middle[0]/2
  alter vp1 dc = 1.2 + middle[1]/2
  alter vn1 dc = 1.2 - middle[1]/2
  alter vp2 dc = 1.2 + middle[2]/2
  alter vn2 dc = 1.2 - middle[2]/2
  alter vp3 dc = 1.2 + middle[3]/2
  alter vn3 dc = 1.2 - middle[3]/2
  alter vp4 dc = 1.2 + middle[4]/2
  alter vn4 dc = 1.2 - middle[4]/2
  tran 10p 1.4n
  let decision[0] = (v(q0)[length(v(q0))-1] gt v(qb0)[length(v(q0))-1])
  let decision[1] = (v(q1)[length(v(q1))-1] gt v(qb1)[length(v(q1))-1])
  let decision[2] = (v(q2)[length(v(q2))-1] gt v(qb2)[length(v(q2))-1])
  let decision[3] = (v(q3)[length(v(q3))-1] gt v(qb3)[length(v(q3))-1])
  let decision[4] = (v(q4)[length(v(q4))-1] gt v(qb4)[length(v(q4))-1])
  let vdd_run = v(vdd)[0]
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  let high = decision*middle + (1 - decision)*high
  let low = decision*low + (1 - decision)*middle
  let step = step + 1
end
let residual = (low + high)/2*1000

let code_top = zero + 63
let code_bottom = zero - 63
* offset at +63
let magnitude = abs(code_top[0])
alter vt0_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt0_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt0_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt0_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt0_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt0_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt0_6 dc = (code_top[0] lt 0)*vdd_run
let magnitude = abs(code_top[1])
alter vt1_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt1_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt1_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt1_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt1_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt1_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt1_6 dc = (code_top[1] lt 0)*vdd_run
let magnitude = abs(code_top[2])
alter vt2_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt2_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt2_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt2_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt2_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt2_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt2_6 dc = (code_top[2] lt 0)*vdd_run
let magnitude = abs(code_top[3])
alter vt3_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt3_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt3_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt3_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt3_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt3_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt3_6 dc = (code_top[3] lt 0)*vdd_run
let magnitude = abs(code_top[4])
alter vt4_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt4_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt4_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt4_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt4_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt4_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt4_6 dc = (code_top[4] lt 0)*vdd_run
let low = vector(5)*0 - 0.2048
let high = vector(5)*0 + 0.2048
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vp0 dc = 1.2 + middle[0]/2
  alter vn0 dc = 1.2 - middle[0]/2
  alter vp1 dc = 1.2 + middle[1]/2
  alter vn1 dc = 1.2 - middle[1]/2
  alter vp2 dc = 1.2 + middle[2]/2
  alter vn2 dc = 1.2 - middle[2]/2
  alter vp3 dc = 1.2 + middle[3]/2
  alter vn3 dc = 1.2 - middle[3]/2
  alter vp4 dc = 1.2 + middle[4]/2
  alter vn4 dc = 1.2 - middle[4]/2
  tran 10p 1.4n
  let decision[0] = (v(q0)[length(v(q0))-1] gt v(qb0)[length(v(q0))-1])
  let decision[1] = (v(q1)[length(v(q1))-1] gt v(qb1)[length(v(q1))-1])
  let decision[2] = (v(q2)[length(v(q2))-1] gt v(qb2)[length(v(q2))-1])
  let decision[3] = (v(q3)[length(v(q3))-1] gt v(qb3)[length(v(q3))-1])
  let decision[4] = (v(q4)[length(v(q4))-1] gt v(qb4)[length(v(q4))-1])
  let vdd_run = v(vdd)[0]
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  let high = decision*middle + (1 - decision)*high
  let low = decision*low + (1 - decision)*middle
  let step = step + 1
end
let top = (low + high)/2*1000
* offset at -63
let magnitude = abs(code_bottom[0])
alter vt0_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt0_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt0_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt0_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt0_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt0_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt0_6 dc = (code_bottom[0] lt 0)*vdd_run
let magnitude = abs(code_bottom[1])
alter vt1_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt1_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt1_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt1_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt1_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt1_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt1_6 dc = (code_bottom[1] lt 0)*vdd_run
let magnitude = abs(code_bottom[2])
alter vt2_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt2_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt2_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt2_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt2_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt2_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt2_6 dc = (code_bottom[2] lt 0)*vdd_run
let magnitude = abs(code_bottom[3])
alter vt3_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt3_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt3_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt3_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt3_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt3_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt3_6 dc = (code_bottom[3] lt 0)*vdd_run
let magnitude = abs(code_bottom[4])
alter vt4_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt4_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt4_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt4_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt4_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt4_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt4_6 dc = (code_bottom[4] lt 0)*vdd_run
let low = vector(5)*0 - 0.2048
let high = vector(5)*0 + 0.2048
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vp0 dc = 1.2 + middle[0]/2
  alter vn0 dc = 1.2 - middle[0]/2
  alter vp1 dc = 1.2 + middle[1]/2
  alter vn1 dc = 1.2 - middle[1]/2
  alter vp2 dc = 1.2 + middle[2]/2
  alter vn2 dc = 1.2 - middle[2]/2
  alter vp3 dc = 1.2 + middle[3]/2
  alter vn3 dc = 1.2 - middle[3]/2
  alter vp4 dc = 1.2 + middle[4]/2
  alter vn4 dc = 1.2 - middle[4]/2
  tran 10p 1.4n
  let decision[0] = (v(q0)[length(v(q0))-1] gt v(qb0)[length(v(q0))-1])
  let decision[1] = (v(q1)[length(v(q1))-1] gt v(qb1)[length(v(q1))-1])
  let decision[2] = (v(q2)[length(v(q2))-1] gt v(qb2)[length(v(q2))-1])
  let decision[3] = (v(q3)[length(v(q3))-1] gt v(qb3)[length(v(q3))-1])
  let decision[4] = (v(q4)[length(v(q4))-1] gt v(qb4)[length(v(q4))-1])
  let vdd_run = v(vdd)[0]
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  let high = decision*middle + (1 - decision)*high
  let low = decision*low + (1 - decision)*middle
  let step = step + 1
end
let bottom = (low + high)/2*1000

* adjacent steps
* Each slicer checks different codes in parallel, near code 0 and at the
* major carries where a binary array has its largest steps.
let step_codes_a = vector(5)
let step_codes_b = vector(5)
let step_codes_a[0] = 1
let step_codes_a[1] = -1
let step_codes_a[2] = 31
let step_codes_a[3] = -31
let step_codes_a[4] = 2
let step_codes_b[0] = 2
let step_codes_b[1] = -2
let step_codes_b[2] = 32
let step_codes_b[3] = -32
let step_codes_b[4] = 3
* first step codes
let magnitude = abs(step_codes_a[0])
alter vt0_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt0_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt0_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt0_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt0_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt0_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt0_6 dc = (step_codes_a[0] lt 0)*vdd_run
let magnitude = abs(step_codes_a[1])
alter vt1_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt1_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt1_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt1_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt1_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt1_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt1_6 dc = (step_codes_a[1] lt 0)*vdd_run
let magnitude = abs(step_codes_a[2])
alter vt2_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt2_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt2_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt2_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt2_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt2_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt2_6 dc = (step_codes_a[2] lt 0)*vdd_run
let magnitude = abs(step_codes_a[3])
alter vt3_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt3_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt3_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt3_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt3_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt3_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt3_6 dc = (step_codes_a[3] lt 0)*vdd_run
let magnitude = abs(step_codes_a[4])
alter vt4_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt4_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt4_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt4_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt4_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt4_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt4_6 dc = (step_codes_a[4] lt 0)*vdd_run
let low = vector(5)*0 - 0.1024
let high = vector(5)*0 + 0.1024
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vp0 dc = 1.2 + middle[0]/2
  alter vn0 dc = 1.2 - middle[0]/2
  alter vp1 dc = 1.2 + middle[1]/2
  alter vn1 dc = 1.2 - middle[1]/2
  alter vp2 dc = 1.2 + middle[2]/2
  alter vn2 dc = 1.2 - middle[2]/2
  alter vp3 dc = 1.2 + middle[3]/2
  alter vn3 dc = 1.2 - middle[3]/2
  alter vp4 dc = 1.2 + middle[4]/2
  alter vn4 dc = 1.2 - middle[4]/2
  tran 10p 1.4n
  let decision[0] = (v(q0)[length(v(q0))-1] gt v(qb0)[length(v(q0))-1])
  let decision[1] = (v(q1)[length(v(q1))-1] gt v(qb1)[length(v(q1))-1])
  let decision[2] = (v(q2)[length(v(q2))-1] gt v(qb2)[length(v(q2))-1])
  let decision[3] = (v(q3)[length(v(q3))-1] gt v(qb3)[length(v(q3))-1])
  let decision[4] = (v(q4)[length(v(q4))-1] gt v(qb4)[length(v(q4))-1])
  let vdd_run = v(vdd)[0]
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  let high = decision*middle + (1 - decision)*high
  let low = decision*low + (1 - decision)*middle
  let step = step + 1
end
let offset_a = (low + high)/2*1000
* second step codes
let magnitude = abs(step_codes_b[0])
alter vt0_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt0_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt0_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt0_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt0_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt0_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt0_6 dc = (step_codes_b[0] lt 0)*vdd_run
let magnitude = abs(step_codes_b[1])
alter vt1_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt1_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt1_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt1_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt1_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt1_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt1_6 dc = (step_codes_b[1] lt 0)*vdd_run
let magnitude = abs(step_codes_b[2])
alter vt2_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt2_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt2_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt2_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt2_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt2_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt2_6 dc = (step_codes_b[2] lt 0)*vdd_run
let magnitude = abs(step_codes_b[3])
alter vt3_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt3_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt3_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt3_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt3_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt3_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt3_6 dc = (step_codes_b[3] lt 0)*vdd_run
let magnitude = abs(step_codes_b[4])
alter vt4_0 dc = (floor(magnitude/1) % 2)*vdd_run
alter vt4_1 dc = (floor(magnitude/2) % 2)*vdd_run
alter vt4_2 dc = (floor(magnitude/4) % 2)*vdd_run
alter vt4_3 dc = (floor(magnitude/8) % 2)*vdd_run
alter vt4_4 dc = (floor(magnitude/16) % 2)*vdd_run
alter vt4_5 dc = (floor(magnitude/32) % 2)*vdd_run
alter vt4_6 dc = (step_codes_b[4] lt 0)*vdd_run
let low = vector(5)*0 - 0.1024
let high = vector(5)*0 + 0.1024
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vp0 dc = 1.2 + middle[0]/2
  alter vn0 dc = 1.2 - middle[0]/2
  alter vp1 dc = 1.2 + middle[1]/2
  alter vn1 dc = 1.2 - middle[1]/2
  alter vp2 dc = 1.2 + middle[2]/2
  alter vn2 dc = 1.2 - middle[2]/2
  alter vp3 dc = 1.2 + middle[3]/2
  alter vn3 dc = 1.2 - middle[3]/2
  alter vp4 dc = 1.2 + middle[4]/2
  alter vn4 dc = 1.2 - middle[4]/2
  tran 10p 1.4n
  let decision[0] = (v(q0)[length(v(q0))-1] gt v(qb0)[length(v(q0))-1])
  let decision[1] = (v(q1)[length(v(q1))-1] gt v(qb1)[length(v(q1))-1])
  let decision[2] = (v(q2)[length(v(q2))-1] gt v(qb2)[length(v(q2))-1])
  let decision[3] = (v(q3)[length(v(q3))-1] gt v(qb3)[length(v(q3))-1])
  let decision[4] = (v(q4)[length(v(q4))-1] gt v(qb4)[length(v(q4))-1])
  let vdd_run = v(vdd)[0]
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  let high = decision*middle + (1 - decision)*high
  let low = decision*low + (1 - decision)*middle
  let step = step + 1
end
let offset_b = (low + high)/2*1000
let steps = vector(7)
let steps[0] = abs(offset_a[0] - untrimmed[0])
let steps[1] = abs(offset_a[1] - untrimmed[1])
let steps[2] = abs(offset_b[0] - offset_a[0])
let steps[3] = abs(offset_b[1] - offset_a[1])
let steps[4] = abs(offset_b[2] - offset_a[2])
let steps[5] = abs(offset_b[3] - offset_a[3])
let steps[6] = abs(offset_b[4] - offset_a[4])

* figures
let residual_offset_mv = vecmax(abs(residual))
let untrimmed_offset_mv = vecmax(abs(untrimmed))
let range_up = vecmin(top - untrimmed)
let range_down = vecmin(untrimmed - bottom)
let trim_range_mv = (range_up lt range_down)*range_up + (range_up ge range_down)*range_down
let trim_step_mv = vecmax(steps)
echo "residual_offset_mv = $&residual_offset_mv"
echo "untrimmed_offset_mv = $&untrimmed_offset_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "# index untrimmed_mv code residual_mv" > trim_codes.txt
let u = untrimmed[0]
let c = chosen[0]
let r = residual[0]
echo "0 $&u $&c $&r" >> trim_codes.txt
let u = untrimmed[1]
let c = chosen[1]
let r = residual[1]
echo "1 $&u $&c $&r" >> trim_codes.txt
let u = untrimmed[2]
let c = chosen[2]
let r = residual[2]
echo "2 $&u $&c $&r" >> trim_codes.txt
let u = untrimmed[3]
let c = chosen[3]
let r = residual[3]
echo "3 $&u $&c $&r" >> trim_codes.txt
let u = untrimmed[4]
let c = chosen[4]
let r = residual[4]
echo "4 $&u $&c $&r" >> trim_codes.txt
.endc

.end
