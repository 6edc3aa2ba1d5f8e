* two fingers of one device, one of them m=2, with two shorted dummies and the capacitors beside them
.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=0.68p pd=4.68u as=0.4p ps=2u w=2u l=4u pre_layout=0
X1 b b b b sg13_lv_nmos ad=0.68p pd=4.68u as=17.2p ps=0.1375m w=2u l=4u pre_layout=0
X2 g s cap_cmim l=2u w=2u
X3 d g s b sg13_lv_nmos ad=0.68p pd=4.68u as=0.8p ps=4u w=2u l=4u m=2 pre_layout=0
X4 g s cap_cmim l=2u w=2u
X5 b b b b sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=4u pre_layout=0
X6 d g s b sg13_lv_nmos ad=0.68p pd=4.68u as=2p ps=6u w=2u l=4u pre_layout=0
Cw0 d g 1.5e-16
Cw1 d g 1.5e-16
Cw2 g b 2.25e-15
.ends pair
