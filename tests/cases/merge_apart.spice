* each device differs from X0 in one thing only
.subckt apart d g s b
X0 d g s b sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X1 d g s d sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X2 d g s b sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2.01u l=4u pre_layout=0
X3 d g s b sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4.5u pre_layout=0
X4 s g d b sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X5 d g s b sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
.ends apart
