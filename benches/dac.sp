sescan-rx threshold DAC bench
* ============================================================================
* dac.sp                      Threshold DAC transfer, settling, kickback
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The DAC has its own supply source so that its current is read alone.
vdd      vdd      0        {vdd}
vdd_dac  vdd_dac  0        {vdd}
vss      vss      0        0

* ----------------------------------------------------------------------------
* Code word
* ----------------------------------------------------------------------------
vcode0   cs0      cx0      0
vcode1   cs1      cx1      0
vcode2   cs2      cx2      0
vcode3   cs3      cx3      0
vcode4   cs4      cx4      0
vcode5   cs5      cx5      0
vcode6   cs6      cx6      0
* step sources, flat except in the settling test
vstep0   cx0      0        pulse(0 0 0 100p 100p 1u 2u)
vstep1   cx1      0        pulse(0 0 0 100p 100p 1u 2u)
vstep2   cx2      0        pulse(0 0 0 100p 100p 1u 2u)
vstep3   cx3      0        pulse(0 0 0 100p 100p 1u 2u)
vstep4   cx4      0        pulse(0 0 0 100p 100p 1u 2u)
vstep5   cx5      0        pulse(0 0 0 100p 100p 1u 2u)
vstep6   cx6      0        pulse(0 0 0 100p 100p 1u 2u)
rcode0   cs0      code0    1k
rcode1   cs1      code1    1k
rcode2   cs2      code2    1k
rcode3   cs3      code3    1k
rcode4   cs4      code4    1k
rcode5   cs5      code5    1k
rcode6   cs6      code6    1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdac     code0 code1 code2 code3 code4 code5 code6 vth_p vth_n vmid vdd_dac vss th_dac

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* Every clock stays low (slicers in reset) until the control section starts
* a burst. The scan slicer has its own source so that the threshold search
* runs it alone.
vck_s    cks_src  0        pulse(0 0 0 60p 60p 565p 1.25n)
vck      ck_src   0        pulse(0 0 0 60p 60p 565p 1.25n)
vckb     ckb_src  0        pulse(0 0 0 60p 60p 565p 1.25n)
rck_s    cks_src  ck_s     50
rck      ck_src   ck       50
rckb     ckb_src  ckb      50

* ----------------------------------------------------------------------------
* Slicer inputs
* ----------------------------------------------------------------------------
vin_p    inp_src  0        1.2
vin_n    inn_src  0        1.2
vcm      cm_src   0        1.2
rin_p    inp_src  in_p     600
rin_n    inn_src  in_n     600
rcm_p    cm_src   cm_p     600
rcm_n    cm_src   cm_n     600

* ----------------------------------------------------------------------------
* Scan slicer on vth_p and vth_n
* ----------------------------------------------------------------------------
xsa_s    in_p in_n vth_p vth_n ck_s t0 t0 t0 t0 t0 t0 t0 q_s qb_s vdd vss strongarm
rtrim    t0       vss      1k

* ----------------------------------------------------------------------------
* Data and edge slicers on vmid
* ----------------------------------------------------------------------------
xsa_d0   cm_p cm_n vmid vmid ck  t0 t0 t0 t0 t0 t0 t0 q_d0 qb_d0 vdd vss strongarm
xsa_d1   cm_p cm_n vmid vmid ckb t0 t0 t0 t0 t0 t0 t0 q_d1 qb_d1 vdd vss strongarm
xsa_e0   cm_p cm_n vmid vmid ck  t0 t0 t0 t0 t0 t0 t0 q_e0 qb_e0 vdd vss strongarm
xsa_e1   cm_p cm_n vmid vmid ckb t0 t0 t0 t0 t0 t0 t0 q_e1 qb_e1 vdd vss strongarm

.control
set num_threads=1
option klu

* ----------------------------------------------------------------------------
* Static transfer
* ----------------------------------------------------------------------------
setplot const
let high = 0
op
let const.high = v(vdd)
destroy all

let vthp = vector(128)*0
let vthn = vector(128)*0
let code = vector(128)
let vmid_v = 0
let current_ua = 0
let settle_ns = 0
let kickback_mv = 0
let kickback_vmid_mv = 0
let kickback_shift_mv = 0
let kickback_settle_ns = 0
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
  if c = 64
    let const.vmid_v = v(vmid)
    let const.current_ua = -i(vdd_dac)*1e6
  end
  destroy all
  let c = c + 1
end

let vdiff = vthp - vthn
let lsb = (vdiff[127] - vdiff[0])/127
let lsb_mv = lsb*1e3
let range_mv = 1e3*vdiff[127]
if -vdiff[0] < vdiff[127]
  let range_mv = -1e3*vdiff[0]
end
let steps = vdiff[1,127] - vdiff[0,126]
let dnl_lsb = vecmax(abs(steps/lsb - 1))
let ideal = vdiff[0] + code*lsb
let inl_lsb = vecmax(abs(vdiff - ideal))/lsb
let backward_steps = mean(steps le 0)*length(steps)

echo "lsb_mv = $&lsb_mv"
echo "range_mv = $&range_mv"
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
echo "backward_steps = $&backward_steps"
echo "vmid_v = $&vmid_v"
echo "current_ua = $&current_ua"

* ----------------------------------------------------------------------------
* Settling after a code step
* ----------------------------------------------------------------------------
* 63 to 64 flips every bit and both switch levels, so it is the slowest step.
* Bits 0 to 5 fall and bit 6 rises at 20 ns.
let c = 63
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let level = (floor(c/weight) - 2*floor(c/(2*weight)))*high
  alter vcode$bit dc = $&level
  let weight = 2*weight
end
let swing = high
alter @vstep0[pulse] = [ 0 -$&swing 20n 100p 100p 1u 2u ]
alter @vstep1[pulse] = [ 0 -$&swing 20n 100p 100p 1u 2u ]
alter @vstep2[pulse] = [ 0 -$&swing 20n 100p 100p 1u 2u ]
alter @vstep3[pulse] = [ 0 -$&swing 20n 100p 100p 1u 2u ]
alter @vstep4[pulse] = [ 0 -$&swing 20n 100p 100p 1u 2u ]
alter @vstep5[pulse] = [ 0 -$&swing 20n 100p 100p 1u 2u ]
alter @vstep6[pulse] = [ 0 $&swing 20n 100p 100p 1u 2u ]
tran 100p 200n
let error_v = abs(v(vth_p) - v(vth_n) - const.vdiff[64])
let limit = const.lsb*0.25
meas tran settle_at when error_v = $&limit cross=last
let const.settle_ns = (settle_at - 20e-9)*1e9
destroy all
echo "settle_ns = $&settle_ns"
alter @vstep0[pulse] = [ 0 0 0 100p 100p 1u 2u ]
alter @vstep1[pulse] = [ 0 0 0 100p 100p 1u 2u ]
alter @vstep2[pulse] = [ 0 0 0 100p 100p 1u 2u ]
alter @vstep3[pulse] = [ 0 0 0 100p 100p 1u 2u ]
alter @vstep4[pulse] = [ 0 0 0 100p 100p 1u 2u ]
alter @vstep5[pulse] = [ 0 0 0 100p 100p 1u 2u ]
alter @vstep6[pulse] = [ 0 0 0 100p 100p 1u 2u ]

* ----------------------------------------------------------------------------
* Kickback from running slicers
* ----------------------------------------------------------------------------
* A 40-cycle burst at code 96, where the threshold pair is unbalanced.
let c = 96
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let level = (floor(c/weight) - 2*floor(c/(2*weight)))*high
  alter vcode$bit dc = $&level
  let weight = 2*weight
end
let ck_high = high
alter @vck_s[pulse] = [ 0 $&ck_high 20n 60p 60p 565p 1.25n 40 ]
alter @vck[pulse] = [ 0 $&ck_high 20n 60p 60p 565p 1.25n 40 ]
alter @vckb[pulse] = [ 0 $&ck_high 20.625n 60p 60p 565p 1.25n 40 ]
tran 50p 150n
let shift_p = v(vth_p) - const.vthp[96]
let shift_diff = v(vth_p) - v(vth_n) - const.vdiff[96]
meas tran ripple_p pp v(vth_p) from=50n to=70n
meas tran ripple_mid pp v(vmid) from=50n to=70n
meas tran diff_max max shift_diff from=20n to=75n
meas tran diff_min min shift_diff from=20n to=75n
let error_p = abs(shift_p)
let limit = const.lsb*0.25
meas tran error_peak max error_p from=20n to=150n
let const.kickback_settle_ns = 0
if error_peak > limit
  meas tran recover_at when error_p = $&limit cross=last
  if recover_at > 70e-9
    let const.kickback_settle_ns = (recover_at - 70e-9)*1e9
  end
end
let const.kickback_mv = ripple_p*1e3
let const.kickback_vmid_mv = ripple_mid*1e3
let const.kickback_shift_mv = 1e3*abs(diff_max)
if abs(diff_min) > abs(diff_max)
  let const.kickback_shift_mv = 1e3*abs(diff_min)
end
destroy all
echo "kickback_mv = $&kickback_mv"
echo "kickback_vmid_mv = $&kickback_vmid_mv"
echo "kickback_shift_mv = $&kickback_shift_mv"
echo "kickback_settle_ns = $&kickback_settle_ns"

* ----------------------------------------------------------------------------
* Input-referred threshold of the scan slicer
* ----------------------------------------------------------------------------
* Two clock cycles per trial, with the latched decision read just before the
* third rising edge. Each search halves a +-120 mV window around half the DAC
* output eight times. A result at a window edge is counted as clipped.
alter @vckb[pulse] = [ 0 0 0 60p 60p 565p 1.25n ]
alter @vck[pulse] = [ 0 0 0 60p 60p 565p 1.25n ]
alter @vck_s[pulse] = [ 0 $&ck_high 0.2n 60p 60p 565p 1.25n 2 ]
let probe = vector(5)
let probe[0] = 64
let probe[1] = 32
let probe[2] = 96
let probe[3] = 0
let probe[4] = 127
let flip_v = vector(5)*0
let polarity = 0
let decision = 0
let threshold_clipped = 0
let window = 0.12
let j = 0
while j < 5
  let c = probe[j]
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let level = (floor(c/weight) - 2*floor(c/(2*weight)))*high
    alter vcode$bit dc = $&level
    let weight = 2*weight
  end
  let center = flip_v[0] + 0.5*vdiff[c]
  let low_v = center - window
  let high_v = center + window

  if j = 0
    let level_p = 1.2 + high_v/2
    let level_n = 1.2 - high_v/2
    alter vin_p dc = $&level_p
    alter vin_n dc = $&level_n
    tran 20p 2.65n
    meas tran q_end find v(q_s) at=2.6n
    meas tran qb_end find v(qb_s) at=2.6n
    let const.polarity = q_end - qb_end
    destroy all
  end

  let step = 0
  while step < 8
    let mid_v = (low_v + high_v)/2
    let level_p = 1.2 + mid_v/2
    let level_n = 1.2 - mid_v/2
    alter vin_p dc = $&level_p
    alter vin_n dc = $&level_n
    tran 20p 2.65n
    meas tran q_end find v(q_s) at=2.6n
    meas tran qb_end find v(qb_s) at=2.6n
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
print probe flip_v

let threshold_gain = (flip_v[2] - flip_v[1])/(vdiff[96] - vdiff[32])
let threshold_offset_mv = flip_v[0]*1e3
let threshold_range_mv = 1e3*abs(flip_v[4] - flip_v[0])
if abs(flip_v[3] - flip_v[0]) < abs(flip_v[4] - flip_v[0])
  let threshold_range_mv = 1e3*abs(flip_v[3] - flip_v[0])
end
echo "threshold_gain = $&threshold_gain"
echo "threshold_range_mv = $&threshold_range_mv"
echo "threshold_offset_mv = $&threshold_offset_mv"
echo "threshold_clipped = $&threshold_clipped"

* ----------------------------------------------------------------------------
* Transfer table
* ----------------------------------------------------------------------------
setplot new
let code = const.code
let vth_p = const.vthp
let vth_n = const.vthn
let vth_diff = const.vdiff
setscale code
set wr_singlescale
set wr_vecnames
wrdata dac_transfer.txt vth_p vth_n vth_diff
.endc

.end
