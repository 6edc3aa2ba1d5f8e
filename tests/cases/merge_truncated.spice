.subckt truncated d g s b
X0 d g s b sg13_lv_nmos w=2u l=4u
X1 d g s
.ends truncated
