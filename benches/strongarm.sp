* strongarm: decision time of the slicer alone
* ============================================================================
* strongarm.sp                Slicer decision time, block alone
* ============================================================================

.option klu

* ----------------------------------------------------------------------------
* Supplies and common mode
* ----------------------------------------------------------------------------
* The inputs sit at the CTLE's output common mode of the corner, which the
* ctle bench measured (parameter cm of each corner in signoff/strongarm.toml),
* because this configuration holds the slicer alone.
vdd       vdd       0         {vdd}
vss       vss       0         0
vmid      mid       0         {cm}

* ----------------------------------------------------------------------------
* Clock, inputs and threshold
* ----------------------------------------------------------------------------
* The first cycle presets the latch with the opposite decision, so the
* measured edge always moves q and qb. The input steps at 1.5 ns, in the
* precharge before the measured edge, because a slow first decision still
* followed a step made during its evaluation.
vck       cks       0         pulse({vdd} 0 0.1n 50p 50p 0.575n 1.25n)
xcb       cks vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_4

* 20 mV differential step behind 600 ohm with 20 ps edges
vp        sp        0         pulse({cm-0.01} {cm+0.01} 1.5n 20p 20p 5n 10n)
vn        sn        0         pulse({cm+0.01} {cm-0.01} 1.5n 20p 20p 5n 10n)
rp        sp        ip        600
rn        sn        in        600
rtp       mid       thp       600
rtn       mid       thn       600

* trim code 0, every enable line high
vtrim     ts        0         {vdd}
rtrim     ts        tz        1k

xs        ip in thp thn ck tz tz tz tz tz tz tz tz tz tz tz tz tz tz q qb vdd vss
+         strongarm

* next stage
xff       ck q vss vss vdd vdd qo sky130_fd_sc_hd__dfxtp_1
cw        q         0         15f

* ----------------------------------------------------------------------------
* Decision time
* ----------------------------------------------------------------------------
* From the clock at vdd/2 to the first of q or qb at vdd/2, worst of the
* two polarities.
.control
set num_threads=1
op
let common = v(mid)
let vmid_level = v(vdd)/2
set common_text = "$&common"
set level_text = "$&vmid_level"
set run_plot = $curplot
setplot const
destroy $run_plot
let common = $common_text
let vmid_level = $level_text

let worst = 0
let polarity = 0
while polarity < 2
  let sign = 1 - 2*polarity
  let before = common - sign*0.01
  let after = common + sign*0.01
  alter @vp[pulse] = [ $&before $&after 1.5n 20p 20p 5n 10n ]
  alter @vn[pulse] = [ $&after $&before 1.5n 20p 20p 5n 10n ]
  tran 5p 3.2n
  meas tran clock_edge when v(ck)=vmid_level rise=2
  meas tran q_edge when v(q)=vmid_level td=1.9n cross=1
  meas tran qb_edge when v(qb)=vmid_level td=1.9n cross=1
  let first = q_edge
  if qb_edge lt q_edge
    let first = qb_edge
  end
  let delay = (first - clock_edge)*1e12
  set delay_text = "$&delay"
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  let delay_ps = $delay_text
  if delay_ps gt worst
    let worst = delay_ps
  end
  let polarity = polarity + 1
end
let decision_ps = worst
echo "decision_ps = $&decision_ps"
.endc

.end
