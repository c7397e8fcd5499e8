* BASEBAND LEVEL
* The receiver holds its mixer's sources and drains here.
.param baseband=0.3

.subckt mixer_load lo_ip lo_in lo_qp lo_qn mid vss
XMi_p mid lo_ip mid vss sg13_lv_nmos w=94u l=0.13u ng=16 ; conducts on the LO high half at 0.3 V baseband, about 100 fF with 0.22 V peak on a 0.71 V common mode
XMi_n mid lo_in mid vss sg13_lv_nmos w=94u l=0.13u ng=16 ; as XMi_p
XMq_p mid lo_qp mid vss sg13_lv_nmos w=94u l=0.13u ng=16 ; as XMi_p
XMq_n mid lo_qn mid vss sg13_lv_nmos w=94u l=0.13u ng=16 ; as XMi_p
.ends mixer_load
