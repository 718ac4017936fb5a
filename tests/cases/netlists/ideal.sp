* ideal.sp: every element and card that the check must list, one each
.include inner/ideal_cell.sp
.lib library.sp bad

v1 a 0 1
i1 a 0 1u
e1 b 0 a 0 2
f1 b 0 v1 2
g1 b 0 a 0 1m
h1 b 0 v1 100
b1 b 0 v=v(a)*2
s1 a b c 0 switch
w1 a b v1 cswitch
a1 a b gain
n1 a b vamodel
t1 a 0 b 0 z0=50 td=1n
o1 a 0 b 0 lossy
u1 a b 0 urc l=1u
y1 a 0 b 0 txl
p1 a b 0 c d 0 cpl
r1 a b r={v(a)*1k}
c1 a b c='1f + 1e-15*i(v1)'
l1 a b 1n
r2 a b {2*wn}
.tran 1p 1n
.control
let v2 = v(a)
.endc
