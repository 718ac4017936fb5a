* resolve: decision time and aperture delay of one data slicer
* ============================================================================
* resolve.sp                  Slicer decision time and aperture
* ============================================================================

.option klu

* ----------------------------------------------------------------------------
* Supplies, bias and front end
* ----------------------------------------------------------------------------
vdd       vdd       0         {vdd}
vss       vss       0         0
ibias     vdd       ibias     100u
ven       en_drive  0         {vdd}
ren       en_drive  ctle_en   1k

* far-end source at rest
* The AC-coupled source of the lane is left out, because its 100 nF
* coupling capacitors stalled the time step here. At rest it only ties
* the pads together through 50 ohm a side, as these resistors do.
rrest_p   pad_p     rest      50
rrest_n   pad_n     rest      50

* The front end only sets the common mode, read from an operating point.
* $PWD is the project's root, where both signoff and the lane bench start,
* and the lane bench runs this deck from a folder of its own.
.include $ROOT/cells/rx_front.sp

* ----------------------------------------------------------------------------
* Slicer
* ----------------------------------------------------------------------------
* clock
* Second rising edge near 1.975 ns. The first cycle presets the latch with
* the opposite decision, so the measured edge always moves q and qb. The
* input steps at 1.5 ns, in the precharge before that edge, because a slow
* first decision still followed a step made during its evaluation.
vck       cks     0    pulse({vdd} 0 0.1n 50p 50p 0.575n 1.25n)
xcb       cks vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_4

* differential input
* Each side is a pulse about the lane's common mode with 20 ps edges behind
* 600 ohm. The control section sets the levels.
vp        sp      0    pulse({vdd-0.61} {vdd-0.59} 1.5n 20p 20p 5n 10n)
vn        sn      0    pulse({vdd-0.59} {vdd-0.61} 1.5n 20p 20p 5n 10n)
rp        sp      ip   600
rn        sn      in   600

* threshold DAC midpoint, set to the common mode
vmid      mid     0    {vdd-0.6}
rtp       mid     thp  600
rtn       mid     thn  600

* trim code 0, every enable line high
vtrim     ts      0    {vdd}
rtrim     ts      tz   1k

* own supply, so that the slicer current can be read alone
vsa       vdd_sa  0    {vdd}

xs        ip in thp thn ck tz tz tz tz tz tz tz tz tz tz tz tz tz tz q qb vdd_sa vss
+         strongarm

* next stage
xff       ck q vss vss vdd vdd qo sky130_fd_sc_hd__dfxtp_1
cw        q       0    15f

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
set num_threads=1
setplot const
let worst = vector(2)

* common mode of the lane
op
let front = (v(sl_p) + v(sl_n))/2
set common_text = "$&front"
echo "common_mode_v = $&front"
set run_plot = $curplot
setplot const
destroy $run_plot
let common = $common_text
alter vmid dc = common

* decision time
* The time runs from the clock at vdd/2 to the first of q or qb crossing
* vdd/2, for both polarities at 20 mV and at 300 mV.
let amplitude = vector(2)
let amplitude[0] = 0.010
let amplitude[1] = 0.150
let level = 0
while level < 2
  let half = amplitude[level]
  let polarity = 0
  while polarity < 2
    let sign = 1 - 2*polarity
    let before = common - sign*half
    let after = common + sign*half
    alter @vp[pulse] = [ $&before $&after 1.5n 20p 20p 5n 10n ]
    let before = common + sign*half
    let after = common - sign*half
    alter @vn[pulse] = [ $&before $&after 1.5n 20p 20p 5n 10n ]
    tran 5p 3.2n
    let vmid_level = v(vdd)[0]/2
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
    if delay_ps gt worst[level]
      let worst[level] = delay_ps
    end
    let polarity = polarity + 1
  end
  let level = level + 1
end
let resolve_ps = worst[0]
let resolve_300mv_ps = worst[1]
echo "resolve_ps = $&resolve_ps"
echo "resolve_300mv_ps = $&resolve_300mv_ps"

* aperture delay
* A +-20 mV step crosses zero at the step time plus 10 ps. A step well
* before the sampling instant is decided positive, one after it negative.
let low_level = common - 0.01
let high_level = common + 0.01
alter @vp[pulse] = [ $&low_level $&high_level 1.0n 20p 20p 5n 10n ]
alter @vn[pulse] = [ $&high_level $&low_level 1.0n 20p 20p 5n 10n ]
tran 5p 1.4n
let vmid_level = v(vdd)[0]/2
meas tran clock_edge when v(ck)=vmid_level rise=1
set clock_text = "$&clock_edge"
set run_plot = $curplot
setplot const
destroy $run_plot
let clock_50 = $clock_text
let early = clock_50 - 300e-12
let late = clock_50 + 300e-12
let step = 0
while step < 9
  let middle = (early + late)/2
  let delay_start = middle - 10e-12
  alter @vp[pulse] = [ $&low_level $&high_level $&delay_start 20p 20p 5n 10n ]
  alter @vn[pulse] = [ $&high_level $&low_level $&delay_start 20p 20p 5n 10n ]
  tran 5p 1.4n
  let decided = v(q)[length(v(q))-1] - v(qb)[length(v(q))-1]
  set decided_text = "$&decided"
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  let positive = $decided_text
  if positive gt 0
    let early = middle
  else
    let late = middle
  end
  let step = step + 1
end
let aperture_ps = ((early + late)/2 - clock_50)*1e12
echo "aperture_ps = $&aperture_ps"

* slicer supply current
* Data of +-100 mV toggles every clock cycle so that every evaluation flips
* the latch. The average runs over two whole clock periods.
let low_level = common - 0.05
let high_level = common + 0.05
alter @vp[pulse] = [ $&low_level $&high_level 0.9n 20p 20p 1.23n 2.5n ]
alter @vn[pulse] = [ $&high_level $&low_level 0.9n 20p 20p 1.23n 2.5n ]
tran 5p 4.6n
meas tran supply_average avg i(vsa) from=2.1n to=4.6n
let slicer_current_ua = -supply_average*1e6
echo "slicer_current_ua = $&slicer_current_ua"
.endc

.end
