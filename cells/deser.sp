* ============================================================================
* deser.sp                    Retime, 1:4 shift, gated hold and clk200
* ============================================================================

* Junction areas are those of one contacted strip, 0.29 um long, on both
* sides of every device: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

* ----------------------------------------------------------------------------
* TSPC flop
* ----------------------------------------------------------------------------
* Rising-edge true single-phase flop, q = not d. Used on the clocks that
* never stop (ck_d, ckb_d, ck_e, ckb_e), where the dynamic nodes are
* rewritten every 1.25 ns. q floats while ck is low.
* q dips when it stays high across an edge, while b falls. The next stage
* sees the dip only through a delay inverter. On s3, which carries only its
* hold latch, the dip reaches about half the supply in the deser bench, and
* it passes into the open latch and recovers long before the latch closes.
.subckt deser_tspc d q ck vdd vss
* input p-latch, pfets doubled for the series pair
xp1   x1     d      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp2   a      ck     x1     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn1   a      d      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharged stage, foot wide so that b falls before the output stage opens
xp3   b      ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2   b      a      x2     vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3   x2     ck     vss    vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* output stage, minimum nfets for a shallow dip
xp4   q      b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn4   q      ck     x3     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5   x3     b      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends deser_tspc

* ----------------------------------------------------------------------------
* Delay inverter
* ----------------------------------------------------------------------------
* Between shift stages only. It holds the next stage's input after the edge
* for the shift hold at ff, so the hold latches can read the fast TSPC output
* directly and still meet setup at ss.
.subckt deser_delay a y vdd vss
* long channels set the delay, the nfet's longer for the fast falling edge
xn      y      a      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp      y      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends deser_delay

* ----------------------------------------------------------------------------
* TSPC flop with static output
* ----------------------------------------------------------------------------
* For the load enables, which cross into other clock domains and gate
* latches and must not float. The core is the TSPC above with a wider
* output pfet, because the scan enable must reach its gate early in the
* window. The inverter restores q = d.
.subckt deser_tspcs d q ck vdd vss
xp1   x1     d      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp2   a      ck     x1     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn1   a      d      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3   b      ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2   b      a      x2     vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3   x2     ck     vss    vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4   qi     b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn4   qi     ck     x3     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5   x3     b      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter, doubled for the gate latch and the scan select
xon   q      qi     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xop   q      qi     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends deser_tspcs

* ----------------------------------------------------------------------------
* Static flop
* ----------------------------------------------------------------------------
* Transmission-gate master-slave flop on the local pair ckp (rising edge) and
* ckn. Used where the clock can stop (the scan stream, whose clock rests low
* while scan_en is low) and in the divider, whose output is clk200. q = d,
* qb = not d, both from full inverters.
.subckt deser_flop d q qb ckp ckn vdd vss
* master, open while ckp is low
xmin_n  m      ckn    d      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmin_p  m      ckp    d      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi_n   mb     m      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi_p   mb     m      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master keeper, minimum: it only restores leakage
xmk_n   mk     mb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk_p   mk     mb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkt_n  m      ckp    mk     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkt_p  m      ckn    mk     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, open while ckp is high
xsin_n  s      ckp    mb     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsin_p  s      ckn    mb     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsi_n   q      s      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi_p   q      s      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* slave keeper, full size because qb is an output
xsk_n   qb     q      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk_p   qb     q      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xskt_n  s      ckn    qb     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskt_p  s      ckp    qb     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends deser_flop

* ----------------------------------------------------------------------------
* Hold latch
* ----------------------------------------------------------------------------
* Static latch, open while g is high. The gated clock is high for the half
* period after a load edge, so the latch closes mid-cycle, half a period
* from either change of the shift register. q = d and qb = not d both come
* from inverters sized to drive a word line to the logic.
.subckt deser_latch d q qb g gb vdd vss
xin_n   y      g      d      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin_p   y      gb     d      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfw_n   qb     y      vss    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xfw_p   qb     y      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xbk_n   q      qb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xbk_p   q      qb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xbt_n   y      gb     q      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbt_p   y      g      q      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends deser_latch

* ----------------------------------------------------------------------------
* Clock gate
* ----------------------------------------------------------------------------
* Latch open while ck is low, then NAND with ck itself, so a falling ck
* blocks the NAND at the same instant as it opens the latch and no new
* enable can reach gclk. x is dynamic for the high half period only. ck is
* the domain's port clock and ckn its first local inverter, so the latch
* closes a buffer delay before the flops of the domain launch the next
* enable. gclk rises two stages after ck, like the domain's ckp.
.subckt deser_gate en ck ckn gclk gclkb vdd vss
xl_n    x      ckn    en     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl_p    x      ck     en     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND, nfets doubled for the stack
xna_n   gclkb  ck     xs     vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnb_n   xs     x      vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna_p   gclkb  ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnb_p   gclkb  x      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* driver for four latches, 12 fF with wire
xdr_n   gclk   gclkb  vss    vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr_p   gclk   gclkb  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends deser_gate

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
* Local pair for one domain: ckn after one stage, ckp after two. ckp carries
* up to seven flops, about 50 fF with wire.
.subckt deser_clkbuf ck ckn ckp vdd vss
xi1_n   ckn    ck     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1_p   ckn    ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xi2_n   ckp    ckn    vss    vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2_p   ckp    ckn    vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends deser_clkbuf

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
.subckt deser_nor2 a b y vdd vss
xa_n    y      a      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb_n    y      b      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet stack at twice the inverter width
xa_p    ys     a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xb_p    y      b      ys     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends deser_nor2

.subckt deser_inv a y vdd vss
xn      y      a      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp      y      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends deser_inv

.subckt deser_tg a y on off vdd vss
xn      y      on     a      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp      y      off    a      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends deser_tg

* ============================================================================
* Deserialiser
* ============================================================================
.subckt deser d0 d1 e0 e1 s ck_d ckb_d ck_e ckb_e ck_sq ckb_sq sel0 sel1 sel2
+ word0  word1  word2  word3  word4  word5  word6  word7  word8  word9
+ word10 word11 word12 word13 word14 word15 word16 word17 word18 word19
+ clk200 vdd vss

* ck_sq and sel1 have no load here. The scan stream retimes on ckb_sq alone,
* and the scan_sel rule never sets sel1.

* ----------------------------------------------------------------------------
* Domain clocks
* ----------------------------------------------------------------------------
xbuf_d0   ckb_e   ckn_d0  ckp_d0  vdd vss  deser_clkbuf
xbuf_e0   ck_d    ckn_e0  ckp_e0  vdd vss  deser_clkbuf
xbuf_d1   ck_e    ckn_d1  ckp_d1  vdd vss  deser_clkbuf
xbuf_e1   ckb_d   ckn_e1  ckp_e1  vdd vss  deser_clkbuf
xbuf_s    ckb_sq  ckn_s   ckp_s   vdd vss  deser_clkbuf

xgate_d0  en_d0   ckb_e   ckn_d0  g_d0  gb_d0  vdd vss  deser_gate
xgate_e0  en_e0   ck_d    ckn_e0  g_e0  gb_e0  vdd vss  deser_gate
xgate_d1  en_d1   ck_e    ckn_d1  g_d1  gb_d1  vdd vss  deser_gate
xgate_e1  en_e1   ckb_d   ckn_e1  g_e1  gb_e1  vdd vss  deser_gate
* The scan gate closes on ckr_s, two inverters after ckp_s, so that its
* clock path tracks the enables, which come through a clock buffer, a flop
* and the select. Its latch nfet takes a further stage (ckq_s), so that it
* opens after the NAND is blocked, as on the port clock.
xckr1_s   ckp_s   ckr1_s  vdd vss  deser_inv
* driver for the scan gate's NAND and latch, 1.5 times minimum to trim the
* delay for the gate's hold at ff
xckr2_n   ckr_s   ckr1_s  vss    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xckr2_p   ckr_s   ckr1_s  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xckq_s    ckr_s   ckq_s   vdd vss  deser_inv
xgate_s   en_s    ckr_s   ckq_s   g_s   gb_s   vdd vss  deser_gate

* wire loads, clock
c_ckp_d0  ckp_d0  vss 10f
c_ckp_e0  ckp_e0  vss 12f
c_ckp_d1  ckp_d1  vss 10f
c_ckp_e1  ckp_e1  vss 10f
c_ckp_s   ckp_s   vss 10f
c_ckn_d0  ckn_d0  vss 3f
c_ckn_e0  ckn_e0  vss 4f
c_ckn_d1  ckn_d1  vss 3f
c_ckn_e1  ckn_e1  vss 3f
c_ckn_s   ckn_s   vss 4f
c_ckr1_s  ckr1_s  vss 2f
c_ckr_s   ckr_s   vss 3f
c_ckq_s   ckq_s   vss 2f
c_g_d0    g_d0    vss 6f
c_g_e0    g_e0    vss 6f
c_g_d1    g_d1    vss 6f
c_g_e1    g_e1    vss 6f
c_g_s     g_s     vss 6f
c_gb_d0   gb_d0   vss 4f
c_gb_e0   gb_e0   vss 4f
c_gb_d1   gb_d1   vss 4f
c_gb_e1   gb_e1   vss 4f
c_gb_s    gb_s    vss 4f

* ----------------------------------------------------------------------------
* Retime and 1:4 shift
* ----------------------------------------------------------------------------
* Every TSPC stage inverts and every delay inverter restores, so r, s1, s2
* and s3 all hold the stream inverted.
xr_d0     d0      r_d0    ckp_d0  vdd vss  deser_tspc
xrd_d0    r_d0    rd_d0   vdd vss  deser_delay
xs1_d0    rd_d0   s1_d0   ckp_d0  vdd vss  deser_tspc
xs1d_d0   s1_d0   s1d_d0  vdd vss  deser_delay
xs2_d0    s1d_d0  s2_d0   ckp_d0  vdd vss  deser_tspc
xs2d_d0   s2_d0   s2d_d0  vdd vss  deser_delay
xs3_d0    s2d_d0  s3_d0   ckp_d0  vdd vss  deser_tspc

xr_e0     e0      r_e0    ckp_e0  vdd vss  deser_tspc
xrd_e0    r_e0    rd_e0   vdd vss  deser_delay
xs1_e0    rd_e0   s1_e0   ckp_e0  vdd vss  deser_tspc
xs1d_e0   s1_e0   s1d_e0  vdd vss  deser_delay
xs2_e0    s1d_e0  s2_e0   ckp_e0  vdd vss  deser_tspc
xs2d_e0   s2_e0   s2d_e0  vdd vss  deser_delay
xs3_e0    s2d_e0  s3_e0   ckp_e0  vdd vss  deser_tspc

xr_d1     d1      r_d1    ckp_d1  vdd vss  deser_tspc
xrd_d1    r_d1    rd_d1   vdd vss  deser_delay
xs1_d1    rd_d1   s1_d1   ckp_d1  vdd vss  deser_tspc
xs1d_d1   s1_d1   s1d_d1  vdd vss  deser_delay
xs2_d1    s1d_d1  s2_d1   ckp_d1  vdd vss  deser_tspc
xs2d_d1   s2_d1   s2d_d1  vdd vss  deser_delay
xs3_d1    s2d_d1  s3_d1   ckp_d1  vdd vss  deser_tspc

xr_e1     e1      r_e1    ckp_e1  vdd vss  deser_tspc
xrd_e1    r_e1    rd_e1   vdd vss  deser_delay
xs1_e1    rd_e1   s1_e1   ckp_e1  vdd vss  deser_tspc
xs1d_e1   s1_e1   s1d_e1  vdd vss  deser_delay
xs2_e1    s1d_e1  s2_e1   ckp_e1  vdd vss  deser_tspc
xs2d_e1   s2_e1   s2d_e1  vdd vss  deser_delay
xs3_e1    s2d_e1  s3_e1   ckp_e1  vdd vss  deser_tspc

* scan stream, static because ckb_sq stops outside scans
xr_s      s       r_s     rb_s    ckp_s  ckn_s  vdd vss  deser_flop
xs1_s     r_s     s1_s    s1b_s   ckp_s  ckn_s  vdd vss  deser_flop
xs2_s     s1_s    s2_s    s2b_s   ckp_s  ckn_s  vdd vss  deser_flop
xs3_s     s2_s    s3_s    s3b_s   ckp_s  ckn_s  vdd vss  deser_flop

* wire loads, shift
c_d0      d0      vss 3f
c_e0      e0      vss 3f
c_d1      d1      vss 3f
c_e1      e1      vss 3f
c_s       s       vss 3f
c_r_d0    r_d0    vss 2f
c_s1_d0   s1_d0   vss 2f
c_s2_d0   s2_d0   vss 2f
c_s3_d0   s3_d0   vss 2f
c_r_e0    r_e0    vss 2f
c_s1_e0   s1_e0   vss 2f
c_s2_e0   s2_e0   vss 2f
c_s3_e0   s3_e0   vss 2f
c_r_d1    r_d1    vss 2f
c_s1_d1   s1_d1   vss 2f
c_s2_d1   s2_d1   vss 2f
c_s3_d1   s3_d1   vss 2f
c_r_e1    r_e1    vss 2f
c_s1_e1   s1_e1   vss 2f
c_s2_e1   s2_e1   vss 2f
c_s3_e1   s3_e1   vss 2f
c_rd_d0   rd_d0   vss 2f
c_s1d_d0  s1d_d0  vss 2f
c_s2d_d0  s2d_d0  vss 2f
c_rd_e0   rd_e0   vss 2f
c_s1d_e0  s1d_e0  vss 2f
c_s2d_e0  s2d_e0  vss 2f
c_rd_d1   rd_d1   vss 2f
c_s1d_d1  s1d_d1  vss 2f
c_s2d_d1  s2d_d1  vss 2f
c_rd_e1   rd_e1   vss 2f
c_s1d_e1  s1d_e1  vss 2f
c_s2d_e1  s2d_e1  vss 2f
c_r_s     r_s     vss 2f
c_s1_s    s1_s    vss 2f
c_s2_s    s2_s    vss 2f
c_s3_s    s3_s    vss 2f

* ----------------------------------------------------------------------------
* Hold registers
* ----------------------------------------------------------------------------
* word[4k + j], j = 0 the oldest sample. The TSPC streams are inverted and
* are read from qb.
xh0_d0    s3_d0   nc_h0_d0   word0   g_d0  gb_d0  vdd vss  deser_latch
xh1_d0    s2_d0   nc_h1_d0   word1   g_d0  gb_d0  vdd vss  deser_latch
xh2_d0    s1_d0   nc_h2_d0   word2   g_d0  gb_d0  vdd vss  deser_latch
xh3_d0    r_d0    nc_h3_d0   word3   g_d0  gb_d0  vdd vss  deser_latch

xh0_d1    s3_d1   nc_h0_d1   word4   g_d1  gb_d1  vdd vss  deser_latch
xh1_d1    s2_d1   nc_h1_d1   word5   g_d1  gb_d1  vdd vss  deser_latch
xh2_d1    s1_d1   nc_h2_d1   word6   g_d1  gb_d1  vdd vss  deser_latch
xh3_d1    r_d1    nc_h3_d1   word7   g_d1  gb_d1  vdd vss  deser_latch

xh0_e0    s3_e0   nc_h0_e0   word8   g_e0  gb_e0  vdd vss  deser_latch
xh1_e0    s2_e0   nc_h1_e0   word9   g_e0  gb_e0  vdd vss  deser_latch
xh2_e0    s1_e0   nc_h2_e0   word10  g_e0  gb_e0  vdd vss  deser_latch
xh3_e0    r_e0    nc_h3_e0   word11  g_e0  gb_e0  vdd vss  deser_latch

xh0_e1    s3_e1   nc_h0_e1   word12  g_e1  gb_e1  vdd vss  deser_latch
xh1_e1    s2_e1   nc_h1_e1   word13  g_e1  gb_e1  vdd vss  deser_latch
xh2_e1    s1_e1   nc_h2_e1   word14  g_e1  gb_e1  vdd vss  deser_latch
xh3_e1    r_e1    nc_h3_e1   word15  g_e1  gb_e1  vdd vss  deser_latch

xh0_s     s3_s    word16  nc_h0_s    g_s   gb_s   vdd vss  deser_latch
xh1_s     s2_s    word17  nc_h1_s    g_s   gb_s   vdd vss  deser_latch
xh2_s     s1_s    word18  nc_h2_s    g_s   gb_s   vdd vss  deser_latch
xh3_s     r_s     word19  nc_h3_s    g_s   gb_s   vdd vss  deser_latch

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
* Two-bit Johnson counter on ck_d, (div_a, div_b) = 11 01 00 10. Every state
* lies on the cycle, so it needs no reset, and one bit changes an edge, so
* the two-input decodes below cannot glitch.
xdiv_a    div_bb  div_a   div_ab  ckp_e0  ckn_e0  vdd vss  deser_flop
xdiv_b    div_a   div_b   div_bb  ckp_e0  ckn_e0  vdd vss  deser_flop

* state decodes
* Each is named by the ck_d cycle of the word frame in which it is high.
* Frame cycle 0 is state 11, and the hold loads fall in cycles 0 and 1.
xdec3     div_ab  div_b   dec3    vdd vss  deser_nor2
xdec2     div_a   div_b   dec2    vdd vss  deser_nor2
xdec0     div_ab  div_bb  dec0    vdd vss  deser_nor2

* clk200 rises with div_a at the start of frame cycle 3
xck200a_n ck200a  div_a   vss    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xck200a_p ck200a  div_a   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* output driver for the logic's clock root, 40 fF
xck200b_n clk200  ck200a  vss    vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xck200b_p clk200  ck200a  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Load enables
* ----------------------------------------------------------------------------
* Each enable is high for one cycle of its own domain, launched one cycle
* ahead of its load edge. Every crossing between domains spans three
* quarters of a period or a whole one.
* e0: ck_d at frame 0, load at 1.00 T
xen_e0    dec3    en_e0   ckp_e0  vdd vss  deser_tspcs
* d0: ckb_e at 0.75 T before frame 0, load at 0.75 T
xen_d0    dec3    en_d0   ckp_d0  vdd vss  deser_tspcs
* e1: ckb_d at 0.50 T, load at 1.50 T
xen_e1    en_d0   en_e1   ckp_e1  vdd vss  deser_tspcs
* d1: from frame cycle 2 through ckb_e and ckb_d to ck_e at 0.25 T,
* load at 1.25 T
xpre_a    dec2    pre_a   ckp_d0  vdd vss  deser_tspcs
xpre_b    pre_a   pre_b   ckp_e1  vdd vss  deser_tspcs
xen_d1    pre_b   en_d1   ckp_d1  vdd vss  deser_tspcs
* scan launch for sel0 = 1: ck_d at 1.00 T
xen_late  dec0    en_late ckp_e0  vdd vss  deser_tspcs

* scan enable select
* sel2 = 1 takes the ckb_d launch (en_e1), else sel0 picks the ck_d launch
* at frame 0 (en_e0) or one cycle later (en_late). The selects are static
* during a scan, so pass gates add only their resistance to the path.
xsel0_inv sel0    sel0b   vdd vss  deser_inv
xsel2_inv sel2    sel2b   vdd vss  deser_inv
xpick_e0  en_e0   en_a    sel0b   sel0   vdd vss  deser_tg
xpick_lt  en_late en_a    sel0    sel0b  vdd vss  deser_tg
xpick_a   en_a    en_s    sel2b   sel2   vdd vss  deser_tg
xpick_e1  en_e1   en_s    sel2    sel2b  vdd vss  deser_tg

* wire loads, control
c_div_a   div_a   vss 3f
c_div_ab  div_ab  vss 2f
c_div_b   div_b   vss 2f
c_div_bb  div_bb  vss 2f
c_dec3    dec3    vss 4f
c_dec2    dec2    vss 3f
c_dec0    dec0    vss 2f
c_ck200a  ck200a  vss 2f
c_clk200  clk200  vss 10f
c_en_e0   en_e0   vss 4f
c_en_d0   en_d0   vss 4f
c_en_e1   en_e1   vss 4f
c_pre_a   pre_a   vss 3f
c_pre_b   pre_b   vss 3f
c_en_d1   en_d1   vss 2f
c_en_late en_late vss 3f
c_en_a    en_a    vss 2f
c_en_s    en_s    vss 3f
c_sel0b   sel0b   vss 2f
c_sel2b   sel2b   vss 2f

.ends deser
