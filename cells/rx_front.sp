* ============================================================================
* rx_front.sp                 Receiver front end, pad to slicer inputs
* ============================================================================

* Part of the lane's flat top level, included by rx_lane.sp, and alone by the
* lane bench's pulse-response deck, which adds the five slicers as its load.
* Drive by name: pad_p pad_n, ibias (100 uA sunk), ctle_en, vdd vss.
* Gives: sl_p sl_n (slicer inputs), vbn vbs (interpolator tails), vbr (CTLE
* tails and the threshold DAC's replica).

* ctle_en low steers the first stage into its calibration pair. The second
* stage is never steered, so it stays at its mission operating point.
xterm  pad_p pad_n term_p term_n vdd vss rx_term
xctle1 term_p term_n mid_p mid_n vbr ctle_en vdd vss ctle_stage
xctle2 mid_p mid_n sl_p sl_n vbr vdd vdd vss ctle_stage
xbias  ibias vbn vbs vbr vdd vss bias

* routing, estimated
c_sl_p   sl_p   vss 25f
c_sl_n   sl_n   vss 25f
c_mid_p  mid_p  vss 10f
c_mid_n  mid_n  vss 10f
c_vbn    vbn    vss 40f
c_vbr    vbr    vss 40f
