* ============================================================================
* rx_term.sp                  Pad ESD and 100 ohm termination
* ============================================================================

.subckt rx_term pad_p pad_n out_p out_n vdd vss

* ----------------------------------------------------------------------------
* Pads and ESD
* ----------------------------------------------------------------------------
c_pad_p   pad_p vss 50f
c_pad_n   pad_n vss 50f

* about 100 fF each at the 1.2 V pad level
* The kit's ESD wrappers carry the diode's 1.1 ohm spreading resistance and
* scale the area by 1.54, so the areas are divided by 1.54 to keep the
* capacitance. The plain diodes with rs_int=0 have no series resistance and
* gave amperes per volt beyond the rails in the clamp sweeps.
xd_esd_dn_p vss   pad_p sky130_fd_pr__diode_pw2nd_05v5_esd area=71.4  perim=42
xd_esd_up_p pad_p vdd   sky130_fd_pr__diode_pd2nw_05v5_esd area=107.1 perim=52
xd_esd_dn_n vss   pad_n sky130_fd_pr__diode_pw2nd_05v5_esd area=71.4  perim=42
xd_esd_up_n pad_n vdd   sky130_fd_pr__diode_pd2nw_05v5_esd area=107.1 perim=52

* ----------------------------------------------------------------------------
* Termination legs
* ----------------------------------------------------------------------------
* Four 200 ohm strips in parallel, because one 5.73 um head alone is 58 ohm.
xr_term_p pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4 mult=4
xr_term_n pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4 mult=4

* ----------------------------------------------------------------------------
* Common-mode divider
* ----------------------------------------------------------------------------
* Three 29 kohm units, one up and two down, put vcm at 2/3 VDD for 21 uA at
* tt. The first CTLE stage then sits at the second stage's input common mode
* and its tail keeps about 0.45 V.
xr_top   vdd   vcm   vss sky130_fd_pr__res_high_po w=0.69 l=60
xr_bot_1 vcm   vcm_1 vss sky130_fd_pr__res_high_po w=0.69 l=60
xr_bot_2 vcm_1 vss   vss sky130_fd_pr__res_high_po w=0.69 l=60

xc_vcm   vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

c_vcm    vcm vss 20f

* ----------------------------------------------------------------------------
* Gate isolation and secondary clamp
* ----------------------------------------------------------------------------
* 100 ohm in series with the CTLE gates, and small diodes behind it, keep a
* CDM pulse off the thin oxide.
xr_iso_p pad_p out_p vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xr_iso_n pad_n out_n vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* about 2 fF each
xd_clamp_dn_p vss   out_p sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6 rs_int=0
xd_clamp_up_p out_p vdd   sky130_fd_pr__diode_pd2nw_05v5 area=2.25 perim=6 rs_int=0
xd_clamp_dn_n vss   out_n sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6 rs_int=0
xd_clamp_up_n out_n vdd   sky130_fd_pr__diode_pd2nw_05v5 area=2.25 perim=6 rs_int=0

c_out_p  out_p vss 10f
c_out_n  out_n vss 10f

.ends rx_term
