* ============================================================================
* rx_term.sp                  Pad ESD and 100 ohm termination
* ============================================================================

.subckt rx_term pad_p pad_n out_p out_n vdd vss

* ----------------------------------------------------------------------------
* Pads and ESD
* ----------------------------------------------------------------------------
c_pad_p   pad_p vss 50f
c_pad_n   pad_n vss 50f

* about 100 fF each at the 1.08 V pad level
* rs_int is set to 0, as in the kit's own _esd wrappers. Its default leaves a
* series resistance of a few pohm, and the rounding error of that conductance
* leaks tens of uA into the pad node and pulls vcm down by up to 80 mV.
xd_esd_dn_p vss   pad_p sky130_fd_pr__diode_pw2nd_05v5 area=110 perim=42 rs_int=0
xd_esd_up_p pad_p vdd   sky130_fd_pr__diode_pd2nw_05v5 area=165 perim=52 rs_int=0
xd_esd_dn_n vss   pad_n sky130_fd_pr__diode_pw2nd_05v5 area=110 perim=42 rs_int=0
xd_esd_up_n pad_n vdd   sky130_fd_pr__diode_pd2nw_05v5 area=165 perim=52 rs_int=0

* ----------------------------------------------------------------------------
* Termination legs
* ----------------------------------------------------------------------------
* Four 200 ohm strips in parallel, because one 5.73 um head alone is 58 ohm.
xr_term_p pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4
xr_term_n pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4

* ----------------------------------------------------------------------------
* Common-mode divider
* ----------------------------------------------------------------------------
* five 1.8 kohm units, two up and three down, for 0.6 VDD at 0.2 mA
xr_top_1 vdd   vcm_1 vss sky130_fd_pr__res_high_po w=0.69 l=2.71
xr_top_2 vcm_1 vcm   vss sky130_fd_pr__res_high_po w=0.69 l=2.71
xr_bot_1 vcm   vcm_2 vss sky130_fd_pr__res_high_po w=0.69 l=2.71
xr_bot_2 vcm_2 vcm_3 vss sky130_fd_pr__res_high_po w=0.69 l=2.71
xr_bot_3 vcm_3 vss   vss sky130_fd_pr__res_high_po w=0.69 l=2.71

xc_vcm   vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

c_vcm    vcm vss 20f

* ----------------------------------------------------------------------------
* Gate isolation
* ----------------------------------------------------------------------------
* 100 ohm in series with the CTLE gates keeps a CDM pulse off the thin oxide
xr_iso_p pad_p out_p vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xr_iso_n pad_n out_n vss sky130_fd_pr__res_high_po w=5.73 l=0.5

c_out_p  out_p vss 10f
c_out_n  out_n vss 10f

.ends rx_term
