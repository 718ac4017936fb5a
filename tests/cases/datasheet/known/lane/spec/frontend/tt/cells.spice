* The cells of bench frontend
* rx_term
.subckt rx_term pad_p pad_n out_p out_n vdd vss
.ends
