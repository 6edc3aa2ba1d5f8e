.subckt narrow d g s b
X0 d g s b sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u l=4u
.ends narrow
