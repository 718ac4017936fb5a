sescan-rx threshold DAC bench
* ============================================================================
* dac.sp                      Threshold DAC transfer, reach and settling
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and front end
* ----------------------------------------------------------------------------
* The DAC has its own supply source so that its current reads alone. The
* front end sets the lane's common mode and biases vbr.
vdd       vdd       0         {vdd}
vdd_dac   vdd_dac   0         {vdd}
vss       vss       0         0
i_bias    vdd       ibias     100u
v_en      en_src    0         {vdd}
r_en      en_src    ctle_en   1k

* pads at rest, the port floating
v_port    port_p    port_n    0
r_port_p  port_p    pad_p     50
r_port_n  port_n    pad_n     50

.include $ROOT/cells/rx_front.sp

* ----------------------------------------------------------------------------
* Code word
* ----------------------------------------------------------------------------
* Each bit is a DC level for the static sweep in series with a PWL for the
* settling run, driven through 1 kohm and a route as the logic drives it.
vcode0    cs0       cx0       0
vcode1    cs1       cx1       0
vcode2    cs2       cx2       0
vcode3    cs3       cx3       0
vcode4    cs4       cx4       0
vcode5    cs5       cx5       0
vcode6    cs6       cx6       {vdd}
vstep0    cx0       0         pwl(0 0 1 0)
vstep1    cx1       0         pwl(0 0 1 0)
vstep2    cx2       0         pwl(0 0 1 0)
vstep3    cx3       0         pwl(0 0 1 0)
vstep4    cx4       0         pwl(0 0 1 0)
vstep5    cx5       0         pwl(0 0 1 0)
vstep6    cx6       0         pwl(0 0 1 0)
rcode0    cs0       code0     1k
rcode1    cs1       code1     1k
rcode2    cs2       code2     1k
rcode3    cs3       code3     1k
rcode4    cs4       code4     1k
rcode5    cs5       code5     1k
rcode6    cs6       code6     1k
c_code0   code0     vss       30f
c_code1   code1     vss       30f
c_code2   code2     vss       30f
c_code3   code3     vss       30f
c_code4   code4     vss       30f
c_code5   code5     vss       30f
c_code6   code6     vss       30f

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdac      code0 code1 code2 code3 code4 code5 code6 vbr vth_p vth_n vmid vdd_dac vss th_dac

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* Every clock rests low (slicers in reset) until a run starts a burst. The
* resting pulse has a 2 us period because a flat 1.25 ns pulse still puts
* breakpoints at its corners and held the static runs to 57 ps steps.
vck_s     cks_src   0         pulse(0 0 0 60p 60p 1u 2u)
vck       ck_src    0         pulse(0 0 0 60p 60p 1u 2u)
vckb      ckb_src   0         pulse(0 0 0 60p 60p 1u 2u)
rck_s     cks_src   ck_s      50
rck       ck_src    ck        50
rckb      ckb_src   ckb       50

* ----------------------------------------------------------------------------
* Slicer inputs
* ----------------------------------------------------------------------------
* The levels are moved to the front end's sl_p and sl_n common mode once its
* operating point is known.
vin_p     inp_dc    0         1.2
vin_n     inn_dc    0         1.2
vcm       cm_src    0         1.2
rin_p     inp_src   in_p      600
rin_n     inn_src   in_n      600

* decision pattern of the kickback run, a gain of zero elsewhere
vpattern  pattern   0         pwl(0 0 1 0)
ekick_p   inp_src   inp_dc    pattern   0    0
ekick_n   inn_dc    inn_src   pattern   0    0
rcm_p     cm_src    cm_p      600
rcm_n     cm_src    cm_n      600

* ----------------------------------------------------------------------------
* Slicers
* ----------------------------------------------------------------------------
* Every trim line of a slicer is on one net of its own, held high (code 0)
* through 1 kohm.
v_trim    trim_src  0         {vdd}
rtrim_s   trim_src  trim_s    1k
rtrim_d0  trim_src  trim_d0   1k
rtrim_d1  trim_src  trim_d1   1k
rtrim_e0  trim_src  trim_e0   1k
rtrim_e1  trim_src  trim_e1   1k

xsa_s     in_p in_n vth_p vth_n ck_s trim_s trim_s trim_s trim_s trim_s trim_s trim_s trim_s trim_s trim_s trim_s trim_s trim_s trim_s q_s qb_s vdd vss strongarm
xsa_d0    cm_p cm_n vmid vmid ck  trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 trim_d0 q_d0 qb_d0 vdd vss strongarm
xsa_d1    cm_p cm_n vmid vmid ckb trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 trim_d1 q_d1 qb_d1 vdd vss strongarm
xsa_e0    cm_p cm_n vmid vmid ck  trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 trim_e0 q_e0 qb_e0 vdd vss strongarm
xsa_e1    cm_p cm_n vmid vmid ckb trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 trim_e1 q_e1 qb_e1 vdd vss strongarm

c_q_s     q_s       vss       15f
c_qb_s    qb_s      vss       15f

* Without a start near the lane's common mode each operating point took
* about 110 Newton iterations, three times as many as with it.
.nodeset v(vmid)=1.2 v(vth_p)=1.2 v(vth_n)=1.2

.control
set num_threads=1
option klu

* ----------------------------------------------------------------------------
* Lane common mode, code 64
* ----------------------------------------------------------------------------
setplot const
* The lane and model benches set dac_quick. They need only mv_per_code and
* reach_mv, so the static sweep keeps codes 0, 64 and 127 and the settling
* and kickback runs are left out.
let quick = 0
if $?dac_quick
  let quick = 1
end
let high = 0
let lane_cm = 0
let vmid_v = 0
let current_ua = 0
let vthp = vector(128)*0
let vthn = vector(128)*0
let settle_ns = 0
let settle_end_lsb = 0
let kickback_mv = 0
let kickback_vmid_mv = 0
let kickback_shift_mv = 0
let polarity = 0
let decision = 0
let kick_next_mv = 0
let kick_pattern_errors = 0
op
let const.high = v(vdd)
let const.lane_cm = v(sl_p)/2 + v(sl_n)/2
let const.vmid_v = v(vmid)
let const.current_ua = -i(vdd_dac)*1e6
destroy all
alter vin_p dc = $&lane_cm
alter vin_n dc = $&lane_cm
alter vcm dc = $&lane_cm
let vmid_error_mv = 1e3*(vmid_v - lane_cm)
if quick = 0
  echo "lane_cm_v = $&lane_cm"
  echo "vmid_v = $&vmid_v"
  echo "vmid_error_mv = $&vmid_error_mv"
  echo "current_ua = $&current_ua"
end

* ----------------------------------------------------------------------------
* Static transfer
* ----------------------------------------------------------------------------
let c = 0
while c < 128
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let level = (floor(c/weight) - 2*floor(c/(2*weight)))*high
    alter vcode$bit dc = $&level
    let weight = 2*weight
  end
  op
  let const.vthp[c] = v(vth_p)
  let const.vthn[c] = v(vth_n)
  destroy all
  if quick = 0
    let c = c + 1
  else
    let c = (c = 0)*64 + (c = 64)*127 + (c = 127)*128
  end
end

let vdiff = vthp - vthn
let h = high
if quick = 0
  let code = vector(128)
  let lsb = (vdiff[127] - vdiff[0])/127
  let lsb_mv = lsb*1e3
  let span_mv = 1e3*(vdiff[127] - vdiff[0])
  let zero_mv = 1e3*vdiff[64]
  let steps = vdiff[1,127] - vdiff[0,126]
  let dnl_lsb = vecmax(abs(steps/lsb - 1))
  let ideal = vdiff[0] + code*lsb
  let inl_lsb = vecmax(abs(vdiff - ideal))/lsb
  let backward_steps = mean(steps le 0)*length(steps)
  let cm_error_mv = 1e3*(vthp[64]/2 + vthn[64]/2 - vmid_v)
  let vth_low_v = vecmin(vthp)
  if vecmin(vthn) < vth_low_v
    let vth_low_v = vecmin(vthn)
  end
  echo "lsb_mv = $&lsb_mv"
  echo "span_mv = $&span_mv"
  echo "zero_mv = $&zero_mv"
  echo "dnl_lsb = $&dnl_lsb"
  echo "inl_lsb = $&inl_lsb"
  echo "backward_steps = $&backward_steps"
  echo "cm_error_mv = $&cm_error_mv"
  echo "vth_low_v = $&vth_low_v"

* ----------------------------------------------------------------------------
* Settling after code steps
* ----------------------------------------------------------------------------
* 63 to 64 at 20 ns toggles every bit, 64 to 0 at 70 ns and 0 to 127 at
* 120 ns cross the whole span.
  foreach bit 0 1 2 3 4 5 6
    alter vcode$bit dc = 0
  end
  alter @vstep0[pwl] = [ 0 $&h 20n $&h 20.1n 0 120n 0 120.1n $&h 170n $&h ]
  alter @vstep1[pwl] = [ 0 $&h 20n $&h 20.1n 0 120n 0 120.1n $&h 170n $&h ]
  alter @vstep2[pwl] = [ 0 $&h 20n $&h 20.1n 0 120n 0 120.1n $&h 170n $&h ]
  alter @vstep3[pwl] = [ 0 $&h 20n $&h 20.1n 0 120n 0 120.1n $&h 170n $&h ]
  alter @vstep4[pwl] = [ 0 $&h 20n $&h 20.1n 0 120n 0 120.1n $&h 170n $&h ]
  alter @vstep5[pwl] = [ 0 $&h 20n $&h 20.1n 0 120n 0 120.1n $&h 170n $&h ]
  alter @vstep6[pwl] = [ 0 0 20n 0 20.1n $&h 70n $&h 70.1n 0 120n 0 120.1n $&h 170n $&h ]
  tran 100p 170n 0 1n

  let target = const.vdiff[63]*(time lt 20.05e-9)
  let target = target + const.vdiff[64]*(time ge 20.05e-9)*(time lt 70.05e-9)
  let target = target + const.vdiff[0]*(time ge 70.05e-9)*(time lt 120.05e-9)
  let target = target + const.vdiff[127]*(time ge 120.05e-9)
  let error_v = abs(v(vth_p) - v(vth_n) - target)
  let limit = const.lsb/2
  let k = 0
  while k < 3
    let t_step = 20e-9 + k*50e-9
    let t_end = t_step + 49e-9
    meas tran step_error_peak max error_v from=$&t_step to=$&t_end
    meas tran step_error_end find error_v at=$&t_end
    if step_error_end/const.lsb > const.settle_end_lsb
      let const.settle_end_lsb = step_error_end/const.lsb
    end
    if step_error_peak > limit
      meas tran step_cross when error_v = $&limit cross=last from=$&t_step to=$&t_end
      if (step_cross - t_step)*1e9 > const.settle_ns
        let const.settle_ns = (step_cross - t_step)*1e9
      end
    end
    let k = k + 1
  end
  destroy all
  alter @vstep0[pwl] = [ 0 0 1 0 ]
  alter @vstep1[pwl] = [ 0 0 1 0 ]
  alter @vstep2[pwl] = [ 0 0 1 0 ]
  alter @vstep3[pwl] = [ 0 0 1 0 ]
  alter @vstep4[pwl] = [ 0 0 1 0 ]
  alter @vstep5[pwl] = [ 0 0 1 0 ]
  alter @vstep6[pwl] = [ 0 0 1 0 ]
  echo "settle_ns = $&settle_ns"
  echo "settle_end_lsb = $&settle_end_lsb"

* ----------------------------------------------------------------------------
* Kickback from running slicers
* ----------------------------------------------------------------------------
* Eight cycles of every slicer at code 96, where the threshold pair is
* unbalanced, from 5 ns.
  let c = 96
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let level = (floor(c/weight) - 2*floor(c/(2*weight)))*high
    alter vcode$bit dc = $&level
    let weight = 2*weight
  end
  alter @vck_s[pulse] = [ 0 $&h 5n 60p 60p 565p 1.25n 8 ]
  alter @vck[pulse] = [ 0 $&h 5n 60p 60p 565p 1.25n 8 ]
  alter @vckb[pulse] = [ 0 $&h 5.625n 60p 60p 565p 1.25n 8 ]
  tran 50p 15n
  let shift_diff = v(vth_p) - v(vth_n) - const.vdiff[96]
  meas tran ripple_p pp v(vth_p) from=10n to=15n
  meas tran ripple_mid pp v(vmid) from=10n to=15n
  meas tran shift_max max shift_diff from=5n to=15n
  meas tran shift_min min shift_diff from=5n to=15n
  let const.kickback_mv = ripple_p*1e3
  let const.kickback_vmid_mv = ripple_mid*1e3
  let const.kickback_shift_mv = 1e3*abs(shift_max)
  if abs(shift_min) > abs(shift_max)
    let const.kickback_shift_mv = 1e3*abs(shift_min)
  end
  destroy all
  echo "kickback_mv = $&kickback_mv"
  echo "kickback_vmid_mv = $&kickback_vmid_mv"
  echo "kickback_shift_mv = $&kickback_shift_mv"
end

* ----------------------------------------------------------------------------
* Threshold at the scan slicer's input
* ----------------------------------------------------------------------------
* One decision a run, read 0.75 ns after the scan clock rises. Code 64 is
* searched first, then code 0 around 0.55 of the DAC output, then code 127
* with the gain found at code 0. A result at a window edge is counted as
* clipped.
alter @vck[pulse] = [ 0 0 0 60p 60p 1u 2u ]
alter @vckb[pulse] = [ 0 0 0 60p 60p 1u 2u ]
alter @vck_s[pulse] = [ 0 $&h 0.1n 60p 60p 565p 1.25n 1 ]

let c = 64
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let level = (floor(c/weight) - 2*floor(c/(2*weight)))*high
  alter vcode$bit dc = $&level
  let weight = 2*weight
end
let level_p = lane_cm + 0.075
let level_n = lane_cm - 0.075
alter vin_p dc = $&level_p
alter vin_n dc = $&level_n
tran 20p 0.9n
meas tran q_end find v(q_s) at=0.85n
meas tran qb_end find v(qb_s) at=0.85n
let const.polarity = q_end - qb_end
destroy all

let probe = vector(3)
let probe[0] = 64
let probe[1] = 0
let probe[2] = 127
let flip_v = vector(3)*0
let threshold_clipped = 0
let j = 0
while j < 3
  let c = probe[j]
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let level = (floor(c/weight) - 2*floor(c/(2*weight)))*high
    alter vcode$bit dc = $&level
    let weight = 2*weight
  end
  let center = 0
  let window = 0.02
  let nsteps = 6
  if j = 1
    let center = flip_v[0] + 0.55*vdiff[c]
    let window = 0.02 + 0.12*abs(vdiff[c])
    let nsteps = 8
  end
  if j = 2
    let gain = (flip_v[1] - flip_v[0])/(vdiff[0] - vdiff[64])
    let center = flip_v[0] + gain*(vdiff[c] - vdiff[64])
    let window = 0.015 + 0.03*abs(vdiff[c])
  end
  let low_v = center - window
  let high_v = center + window
  let step = 0
  while step < nsteps
    let mid_v = (low_v + high_v)/2
    let level_p = lane_cm + mid_v/2
    let level_n = lane_cm - mid_v/2
    alter vin_p dc = $&level_p
    alter vin_n dc = $&level_n
    tran 20p 0.9n
    meas tran q_end find v(q_s) at=0.85n
    meas tran qb_end find v(qb_s) at=0.85n
    let const.decision = (q_end - qb_end)*const.polarity
    destroy all
    if decision > 0
      let high_v = mid_v
    else
      let low_v = mid_v
    end
    let step = step + 1
  end
  let flip_v[j] = (low_v + high_v)/2
  if abs(flip_v[j] - center) > window - 0.002
    let threshold_clipped = threshold_clipped + 1
  end
  let j = j + 1
end

let threshold_offset_mv = 1e3*flip_v[0]
let threshold_low_mv = 1e3*(flip_v[1] - flip_v[0])
let threshold_high_mv = 1e3*(flip_v[2] - flip_v[0])
let threshold_range_mv = 1e3*(flip_v[2] - flip_v[1])
let reach_mv = threshold_high_mv
if -threshold_low_mv < reach_mv
  let reach_mv = -threshold_low_mv
end
let mv_per_code = threshold_range_mv/127
let threshold_gain = (flip_v[2] - flip_v[1])/(vdiff[127] - vdiff[0])
echo "reach_mv = $&reach_mv"
echo "mv_per_code = $&mv_per_code"
if quick = 0
  echo "threshold_offset_mv = $&threshold_offset_mv"
  echo "threshold_low_mv = $&threshold_low_mv"
  echo "threshold_high_mv = $&threshold_high_mv"
  echo "threshold_range_mv = $&threshold_range_mv"
  echo "threshold_gain = $&threshold_gain"
  echo "threshold_clipped = $&threshold_clipped"

* ----------------------------------------------------------------------------
* Kickback at the next decision
* ----------------------------------------------------------------------------
* At codes 0 and 127, where the threshold pair is most unbalanced, the scan
* slicer makes 24 decisions 60 mV either side of its flip point: eight high,
* eight low, then eight alternating. The error is read 50 ps ahead of every
* later scan clock edge, because the edge's own feedthrough and the
* evaluation's kick come with every decision and the threshold search
* already sees them.
* The data slicers stay in reset. Started with the scan slicer, they kick
* vmid by 9 mV, which takes about 100 ns to recover, a start-up that the
* lane never sees because they run throughout; 200 ns runs at ss with and
* without them ended within 0.02 mV of each other.
  alter @vpattern[pwl] = [ 0 1 11.65n 1 11.67n -1 21.65n -1 21.67n 1 22.9n 1 22.92n -1 24.15n -1 24.17n 1 25.4n 1 25.42n -1 26.65n -1 26.67n 1 27.9n 1 27.92n -1 29.15n -1 29.17n 1 30.4n 1 30.42n -1 ]
  alter ekick_p gain = 0.03
  alter ekick_n gain = 0.03
  alter @vck_s[pulse] = [ 0 $&h 2n 60p 60p 565p 1.25n 24 ]
  let half = h/2
  let j = 1
  while j < 3
    let c = probe[j]
    let weight = 1
    foreach bit 0 1 2 3 4 5 6
      let level = (floor(c/weight) - 2*floor(c/(2*weight)))*high
      alter vcode$bit dc = $&level
      let weight = 2*weight
    end
    let settled = vdiff[c]
    let level_p = lane_cm + flip_v[j]/2
    let level_n = lane_cm - flip_v[j]/2
    alter vin_p dc = $&level_p
    alter vin_n dc = $&level_n
    tran 10p 32.1n
    let kick_error = 1e3*(v(vth_p) - v(vth_n) - settled)
    let k = 1
    while k < 24
      let edge = k + 1
      meas tran edge_time when v(ck_s)=$&half rise=$&edge
      let read_time = edge_time - 50e-12
      if abs(edge_time - 2e-9 - k*1.25e-9) > 100e-12
        let const.kick_pattern_errors = const.kick_pattern_errors + 1
      end
      meas tran kick_read find kick_error at=$&read_time
      meas tran q_read find v(q_s) at=$&read_time
      meas tran qb_read find v(qb_s) at=$&read_time
      let i = k - 1
      let sign = (i lt 8) - (i ge 8)*(i lt 16) + (i ge 16)*(1 - 2*(i - 2*floor(i/2)))
      if (q_read - qb_read)*const.polarity*sign le 0
        let const.kick_pattern_errors = const.kick_pattern_errors + 1
      end
      if abs(kick_read) > const.kick_next_mv
        let const.kick_next_mv = abs(kick_read)
      end
      let k = k + 1
    end
    destroy all
    let j = j + 1
  end
  alter ekick_p gain = 0
  alter ekick_n gain = 0
  alter @vpattern[pwl] = [ 0 0 1 0 ]
  echo "kick_next_mv = $&kick_next_mv"
  echo "kick_pattern_errors = $&kick_pattern_errors"
end
.endc

.end
