.subckt mixer_load lo_ip lo_in lo_qp lo_qn mid vss
XMi_p mid lo_ip mid vss sg13_lv_nmos w=108u l=0.13u ng=18 ; 100 fF at 0.9 V gate, 2.44 GHz
XMi_n mid lo_in mid vss sg13_lv_nmos w=108u l=0.13u ng=18 ; as XMi_p
XMq_p mid lo_qp mid vss sg13_lv_nmos w=108u l=0.13u ng=18 ; as XMi_p
XMq_n mid lo_qn mid vss sg13_lv_nmos w=108u l=0.13u ng=18 ; as XMi_p
.ends mixer_load
