* qvco_core, extracted by Magic
.subckt qvco_core ip in qp qn vtune band0 band1 vb core_en vdd vss
X0 in ip sni vss sg13_lv_nmos w=5u l=0.13u
Cw0 ip vss 30e-15
Cw1 ip in 4f
Cw2 in vss 3.1e-14
Cw3 qp vss 0.03p
Cw4 qp qn 4e-15
Cw5 qn vss 30.5f
Cw6 ip qn 0.5e-15
C7 vtune vss 1e-14
.ends qvco_core
