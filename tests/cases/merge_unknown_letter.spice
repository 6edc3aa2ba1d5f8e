.subckt lettered d g s b
X0 d g s b sg13_lv_nmos w=2u l=4u
Q0 d g s npn13G2
.ends lettered
