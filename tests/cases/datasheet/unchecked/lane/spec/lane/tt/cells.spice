* The cells of bench lane
* strongarm, extracted by the project
.subckt strongarm in_p in_n q qb vdd vss
.ends
* rx_term
.subckt rx_term pad_p pad_n out_p out_n vdd vss
.ends
