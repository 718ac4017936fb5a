* ============================================================================
* host_channel.sp             Host trace, connector and package model
* ============================================================================
* Each leg is an uncoupled 50 ohm line referred to node 0, so SDD21 with a
* 100 ohm differential source and load equals the S21 of one leg.
* The loss per unit delay is high, so the ladder itself carries 0.9 ns of
* delay to keep its impedance near 50 ohm above 300 MHz. A lossless T line
* behind it adds the rest of the bulk delay.

.subckt host_channel in_p in_n out_p out_n

* ----------------------------------------------------------------------------
* Ladder section, 37 ps
* ----------------------------------------------------------------------------
* The skin network is four R||L blocks in series with corners at 60 MHz,
* 350 MHz, 2 GHz and 12 GHz, so the series resistance rises as sqrt(f)
* from 100 MHz to beyond 4 GHz. The dielectric network is three series R-C
* branches with corners at 100 MHz, 1 GHz and 10 GHz, so the shunt
* conductance rises in proportion to f.

.subckt section a b

* conductor
r_dc     a   s1   0.083
r_skin1  s1  s2   1.97
l_skin1  s1  s2   5.22n
r_skin2  s2  s3   1.70
l_skin2  s2  s3   0.771n
r_skin3  s3  s4   5.66
l_skin3  s3  s4   0.438n
r_skin4  s4  s5   14.7
l_skin4  s4  s5   0.194n
l_ext    s5  b    1.95n

* dielectric
c_line   b   0    0.70p
r_diel1  b   d1   5.87k
c_diel1  d1  0    0.271p
r_diel2  b   d2   620
c_diel2  d2  0    0.257p
r_diel3  b   d3   53.3
c_diel3  d3  0    0.298p

.ends section

* ----------------------------------------------------------------------------
* Edge connector
* ----------------------------------------------------------------------------
* Pad capacitance on both sides of the contact inductance leaves the
* connector slightly capacitive (45 ohm, 13 ps).

.subckt connector a b
c_pad_a    a   0    0.15p
r_contact  a   m    0.02
l_contact  m   b    0.6n
c_pad_b    b   0    0.15p
.ends connector

* ----------------------------------------------------------------------------
* Positive leg
* ----------------------------------------------------------------------------
* host trace
x_p01  in_p p01  section
x_p02  p01  p02  section
x_p03  p02  p03  section
x_p04  p03  p04  section
x_p05  p04  p05  section
x_p06  p05  p06  section
x_p07  p06  p07  section
x_p08  p07  p08  section
x_p09  p08  p09  section
x_p10  p09  p10  section
x_p11  p10  p11  section
x_p12  p11  p12  section
x_p13  p12  p13  section
x_p14  p13  p14  section
x_p15  p14  p15  section
x_p16  p15  p16  section
x_p17  p16  p17  section
x_p18  p17  p18  section

* edge connector
x_pcon p18  pc   connector

* module package
x_p19  pc   p19  section
x_p20  p19  p20  section
x_p21  p20  p21  section
x_p22  p21  p22  section
x_p23  p22  p23  section
x_p24  p23  p24  section

* bulk delay
t_p    p24  0    out_p  0    z0=50 td=100p rel=10

* ----------------------------------------------------------------------------
* Negative leg
* ----------------------------------------------------------------------------
* host trace
x_n01  in_n n01  section
x_n02  n01  n02  section
x_n03  n02  n03  section
x_n04  n03  n04  section
x_n05  n04  n05  section
x_n06  n05  n06  section
x_n07  n06  n07  section
x_n08  n07  n08  section
x_n09  n08  n09  section
x_n10  n09  n10  section
x_n11  n10  n11  section
x_n12  n11  n12  section
x_n13  n12  n13  section
x_n14  n13  n14  section
x_n15  n14  n15  section
x_n16  n15  n16  section
x_n17  n16  n17  section
x_n18  n17  n18  section

* edge connector
x_ncon n18  nc   connector

* module package
x_n19  nc   n19  section
x_n20  n19  n20  section
x_n21  n20  n21  section
x_n22  n21  n22  section
x_n23  n22  n23  section
x_n24  n23  n24  section

* bulk delay
t_n    n24  0    out_n  0    z0=50 td=100p rel=10

.ends host_channel
