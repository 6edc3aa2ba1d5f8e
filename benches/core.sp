livenc core
.include $ROOT/benches/lib/cdznte.spice

.param cdet=30f
xdut in out out vref_k tail_a tail_b deg_bias vbp vcp vcn vdd 0 csa_core
xsensor in cdznte cdet={cdet} ileak=1n qe=1000 t0=1u

vdd vdd 0 {vdd}

* bias lines at 4 uA each, from kit devices that follow the corner
* load: a diode copy of M3
XBP vbp vbp vdd vdd sg13_lv_pmos w=4u l=4u
ibp vbp 0 4u

* pmos cascode: a diode copy of M4 on a triode device that drops about 0.35 V, as M3 does
XCPT cp_drop vcp vdd vdd sg13_lv_pmos w=1.2u l=4u
XCPD vcp vcp cp_drop vdd sg13_lv_pmos w=4u l=1u
icp vcp 0 4u

* nmos cascode: a diode copy of M2 on a triode device that holds M1's drain near 0.15 V
icn vdd vcn 4u
XCND vcn vcn cn_drop 0 sg13_lv_nmos w=2u l=0.3u
XCNT cn_drop vcn 0 0 sg13_lv_nmos w=1u l=4u

vvref vref_source 0 0.35
rvref vref_source vref_k 10k

* 2Ip of 20 nA, half from each tail, plus the 1 nA that each replica diode adds there
itail_a tail_a 0 11n
rtail_a tail_a 0 10g
ctail_a tail_a 0 5f
itail_b tail_b 0 11n
rtail_b tail_b 0 10g
ctail_b tail_b 0 5f
ideg vdd deg_bias 2n

* load on out and fb: the follower's gate, with its 2 uA source, and the wire to it
XMF 0 out follower follower sg13_lv_pmos w=6u l=0.5u
ifollower vdd follower 2u
cwire out 0 3f

.save v(out) v(in) v(tail_a) v(tail_b)
.control
set num_threads=1
tran 0.2n 2.5u 0 1n
wrdata core.txt v(out) v(in) v(tail_a) v(tail_b)
.endc
.end
