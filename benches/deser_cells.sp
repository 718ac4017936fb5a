* deser cells: setup and hold times of the hand-written flops, latch and gate
* ============================================================================
* deser_cells.sp              Setup and hold of the deser storage cells
* ============================================================================

* The cells are the subcircuits inside the deserialiser's netlist.
.include $ROOT/cells/deser.sp

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* Port clock as the interpolator drives it. The reference edge is the third
* rising edge, at 3.5 ns at the port.
vdd       vdd     0       {vdd}
v_ck      src_ck  0       pulse(0 {vdd} 0.97n 60p 60p 565p 1.25n)
r_ck      src_ck  ck      100
xbuf      ck      ckn     ckp     vdd 0  deser_clkbuf
xgate_on  vdd     ck      ckn     g       gb    vdd 0  deser_gate
c_ckp     ckp     0       30f
c_g       g       0       6f

* ----------------------------------------------------------------------------
* Cells under test
* ----------------------------------------------------------------------------
* Data edges of 100 ps, as a TSPC stage gives. Each output carries the
* input of its next stage, the TSPC also its delay inverter and hold latch.
v_dt      d_t     0       pulse(0 {vdd} 1n 100p 100p 20n 40n)
v_df      d_f     0       pulse(0 {vdd} 1n 100p 100p 20n 40n)
v_dl      d_l     0       pulse(0 {vdd} 1n 100p 100p 20n 40n)
v_dg      d_g     0       pulse(0 {vdd} 1n 100p 100p 20n 40n)

xtspc     d_t     q_t     ckp     vdd 0  deser_tspc
xflop     d_f     q_f     qb_f    ckp    ckn   vdd 0  deser_flop
xlatch    d_l     q_l     qb_l    g      gb    vdd 0  deser_latch
xgate     d_g     ck      ckn     q_g    qb_g  vdd 0  deser_gate

xload_t   q_t     qd_t    vdd 0  deser_delay
xnext_t   qd_t    nc_t    ckp     vdd 0  deser_tspc
xlatch_t  q_t     nc_lq_t nc_lb_t g      gb    vdd 0  deser_latch
xload_f   q_f     nc_f    ckp     vdd 0  deser_tspc
c_q_l     q_l     0       7f
c_q_g     q_g     0       12f

.option klu
.tran 2p 5.2n

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Reference edges
* ----------------------------------------------------------------------------
* TSPC and static flop sample at the rising ckp, the hold latch closes at
* the falling g and the gate's latch at the rising port clock.
run
set tp = $curplot
let vh = v(vdd)[0]/2
meas tran e_ckp when v(ckp)=$&vh rise=3
meas tran e_g   when v(g)=$&vh fall=3
meas tran e_ck  when v(ck)=$&vh rise=3
setplot const
let vs  = {$tp}.v(vdd)[0]
let vh  = vs/2
let tol = 0.3*vs
let edge = vector(4)
let edge[0] = {$tp}.e_ckp
let edge[1] = {$tp}.e_ckp
let edge[2] = {$tp}.e_g
let edge[3] = {$tp}.e_ck
destroy $tp

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------
* Test 0 and 1 are setup with rising and falling data, 2 and 3 hold. A setup
* test passes when the output has crossed half the supply towards the new
* value by its deadline: 1.1 times the clock-to-output delay of an early edge
* for the flops and the gate, 100 ps after the edge for the latch. A hold test passes
* when the output stays within 30 % of its rail until 550 ps after the edge
* (from 200 ps for the gate, whose output gclk must then still be high).
set cells = ( tspc flop latch gate )
set outs  = ( q_t q_f q_l q_g )
let invert = vector(4)*0
let invert[0] = 1
let result = vector(16)
let test = 0
while test lt 4
  let rising = (test eq 0) + (test eq 2)
  let lo = vector(4)*0 - 600p
  let hi = vector(4)*0 + 400p
  let deadline = vector(4)
  let step = 0
  while step lt 10
    let delta = (lo + hi)/2
    if step eq 0
      let delta = vector(4)*0 - 600p
    end
    let v1 = (1 - rising)*vs
    let v2 = rising*vs
    let td = edge + delta - 50p
    let td0 = td[0]
    let td1 = td[1]
    let td2 = td[2]
    let td3 = td[3]
    alter @v_dt[pulse] = [ $&v1 $&v2 $&td0 100p 100p 20n 40n ]
    alter @v_df[pulse] = [ $&v1 $&v2 $&td1 100p 100p 20n 40n ]
    alter @v_dl[pulse] = [ $&v1 $&v2 $&td2 100p 100p 20n 40n ]
    alter @v_dg[pulse] = [ $&v1 $&v2 $&td3 100p 100p 20n 40n ]
    run
    set tp = $curplot
    setplot const
    let c = 0
    while c lt 4
      let cn = c + 1
      set out = $outs[$&cn]
      let want = rising*vs
      if invert[$&c] eq 1
        let want = vs - want
      end
      if test lt 2
        if (step eq 0) * (c lt 2)
          setplot $tp
          meas tran t_out when v($out)=$&vh cross=LAST
          setplot const
          let deadline[$&c] = edge[$&c] + 1.1*({$tp}.t_out - edge[$&c])
        end
        if (step eq 0) * (test eq 0) * (c eq 3)
          let ta = edge[$&c]
          setplot $tp
          meas tran t_out when v($out)=$&vh rise=1 from=$&ta
          setplot const
          let deadline[$&c] = edge[$&c] + 1.1*({$tp}.t_out - edge[$&c])
        end
        if c eq 2
          let deadline[$&c] = edge[$&c] + 100p
        end
        let tat = deadline[$&c]
        setplot $tp
        meas tran v_at find v($out) at=$&tat
        setplot const
        let ok = abs({$tp}.v_at - want) lt vh
      else
        let ta = edge[$&c]
        if c eq 3
          let ta = edge[$&c] + 200p
        end
        let tb = edge[$&c] + 550p
        setplot $tp
        meas tran v_hi max v($out) from=$&ta to=$&tb
        meas tran v_lo min v($out) from=$&ta to=$&tb
        setplot const
        let old = vs - want
        let ok = (abs({$tp}.v_hi - old) lt tol) * (abs({$tp}.v_lo - old) lt tol)
      end
      if step gt 0
        if ((test lt 2) * ok) + ((test gt 1) * (1 - ok))
          let lo[$&c] = delta[$&c]
        else
          let hi[$&c] = delta[$&c]
        end
      end
      let c = c + 1
    end
    destroy $tp
    let step = step + 1
  end
  let c = 0
  while c lt 4
    let ri = 4*test + c
    if test lt 2
      let result[$&ri] = -lo[$&c]*1e12
    else
      let result[$&ri] = hi[$&c]*1e12
    end
    let c = c + 1
  end
  let test = test + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Setup is how long before the edge the data must arrive, hold how long
* after it the data must stay, the worse of rising and falling data.
let c = 0
while c lt 4
  let cn = c + 1
  set cell = $cells[$&cn]
  let i1 = 4 + c
  let i2 = 8 + c
  let i3 = 12 + c
  let su = result[$&c]
  if result[$&i1] gt su
    let su = result[$&i1]
  end
  let ho = result[$&i2]
  if result[$&i3] gt ho
    let ho = result[$&i3]
  end
  echo setup_{$cell}_ps = $&su
  echo hold_{$cell}_ps = $&ho
  let c = c + 1
end
.endc

.end
