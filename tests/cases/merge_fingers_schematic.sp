.subckt cell a b vtune vss
XM1 a g1 b vss sg13_lv_nmos w=15u l=0.13u ng=3
.ends cell
