.subckt quad_coupling sp sn tail cp cn vss
XMcp_p sp cp tail vss sg13_lv_nmos w=60u l=0.13u ng=12 ; same as the switch pair
XMcp_n sn cn tail vss sg13_lv_nmos w=60u l=0.13u ng=12 ; same as the switch pair
.ends quad_coupling
