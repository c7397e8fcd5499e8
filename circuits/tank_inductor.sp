.subckt tank_inductor a b ct
* 1.25 nH a half, so 2 x 1.25 nH x (1 + k) = 4.0 nH differential
L1 a n1 1.25n
L2 ct n2 1.25n
K1 L1 L2 0.6
* series loss for Q = 12 at 2.44 GHz on the differential inductance
R1 n1 ct 2.555
R2 n2 b 2.555
.ends tank_inductor
