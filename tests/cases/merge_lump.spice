* a coupling under 0.1 fF, one over it, capacitors to ground on either side of a device
.subckt lumped a b vss
X0 a b vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0
C0 a b 5e-17
C1 a b 3e-16
C2 a vss 2e-16
C3 b vss 1e-15
C4 vss a 1e-16
.ends lumped
