* qvco_core, extracted by Magic
.subckt qvco_core ip in qp qn vtune band0 band1 vb core_en vdd vss
Cw0 ip vss 30e-15
Cw1 ip in 4x-15
Cw2 in vss 3.1e-14
Cw3 qp vss 0.03p
Cw5 qn vss 30.5f
.ends qvco_core
