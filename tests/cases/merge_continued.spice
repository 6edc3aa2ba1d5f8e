* the lines broken as a writer may break them
.subckt continued d g
+ s b
X0 d g s b sg13_lv_pmos
+ ad=0.2p pd=1.2u
* a comment between the pieces of one line
+ as=0.2p ps=1.2u w=0.5u l=2u
X1 d g s b
+ sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w = 500n l = 2u
Cw0 d
+ g 1e-16
.ends continued
