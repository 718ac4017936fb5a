* The cells of bench slicer
* strongarm, extracted by the project
.subckt strongarm in_p in_n q qb vdd vss
.ends
