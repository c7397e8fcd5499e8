.subckt quad_coupling sp sn tail cp cn vss
XMcp_p sp cp tail vss sg13_lv_nmos w=60u l=0.13u ng=12 ; same as the switch pair
XMcp_n sn cn tail vss sg13_lv_nmos w=60u l=0.13u ng=12 ; same as the switch pair
* interdigitated with a shared tail, and a dummy finger ends the row on each side
XMcp_dummy tail vss tail vss sg13_lv_nmos w=10u l=0.13u ng=2 ; end dummies, off
.ends quad_coupling
