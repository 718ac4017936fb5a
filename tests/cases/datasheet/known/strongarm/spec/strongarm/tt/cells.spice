* The cells of bench strongarm
* strongarm, extracted by signoff
.subckt strongarm in_p in_n q qb vdd vss
.ends
