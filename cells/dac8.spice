.subckt dac8_stack drain gate source body params: width=0.3u length=10u units=1
XA drain gate a body sg13_lv_nmos w={width} l={length} m={units}
XB a gate b body sg13_lv_nmos w={width} l={length} m={units}
XC b gate source body sg13_lv_nmos w={width} l={length} m={units}
.ends dac8_stack

.subckt dac8 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac_test vbn_dac tail_a tail_b deg_bias
+ idac_mon vdd vss

* unit cells
* one unit is three 0.3u/10u devices in series, acting as one 0.3u/30u device (9 um2)
* narrow and long so that it sits near 1 nA at a usable gate voltage
XU0 unit0 vbn_dac vss vss dac8_stack width=0.3u length=10u units=1
XU1 unit1 vbn_dac vss vss dac8_stack width=0.3u length=10u units=2
XU2 unit2 vbn_dac vss vss dac8_stack width=0.3u length=10u units=4
XU3 unit3 vbn_dac vss vss dac8_stack width=0.3u length=10u units=8
XU4 unit4 vbn_dac vss vss dac8_stack width=0.3u length=10u units=16
XU5 unit5 vbn_dac vss vss dac8_stack width=0.3u length=10u units=32
XU6 unit6 vbn_dac vss vss dac8_stack width=0.3u length=10u units=64
XU7 unit7 vbn_dac vss vss dac8_stack width=0.3u length=10u units=128

* bit switches
* three minimum devices in series: one alone leaks 0.16 nA at ff_hot with its gate at 0 V, three leak 0.045 nA
XS0 sum dac0 unit0 vss dac8_stack width=0.15u length=0.13u units=1
XS1 sum dac1 unit1 vss dac8_stack width=0.15u length=0.13u units=1
XS2 sum dac2 unit2 vss dac8_stack width=0.15u length=0.13u units=1
XS3 sum dac3 unit3 vss dac8_stack width=0.15u length=0.13u units=1
XS4 sum dac4 unit4 vss dac8_stack width=0.15u length=0.13u units=1
XS5 sum dac5 unit5 vss dac8_stack width=0.15u length=0.13u units=1
XS6 sum dac6 unit6 vss dac8_stack width=0.15u length=0.13u units=1
XS7 sum dac7 unit7 vss dac8_stack width=0.15u length=0.13u units=1

* output mirrors
* the units sink from a PMOS diode, so their drains never load the tails; the NMOS outputs are
* the only DAC devices on the tails
XPD sum sum vdd vdd sg13_lv_pmos w=3u l=24u ; long for the rout, since copy sits up to 0.42 V below sum at ff_hot
XPO copy sum vdd vdd sg13_lv_pmos w=3u l=24u

* a long NMOS would rest at a Vgs of only 30 to 60 mV and a plain diode of it would sit in its
* linear region, so the NMOS mirror is built of short devices in series
* each branch is a self-cascoded composite: 18 devices below an inner node and 6 above it, all on
* the copy line, so the top has three times the bottom's W/L and the inner node rests near
* UT ln 4 at every code; the tail sees only the top's drain, and the composite is a current
* source from about 5 UT
* the diode is the same composite, so its bottom stack works at the outputs' drain voltage
XNTA copy copy nt_1 vss dac8_stack width=0.3u length=0.13u units=24
XNTB nt_1 copy nd_x vss dac8_stack width=0.3u length=0.13u units=24
XNDA nd_x copy nd_1 vss dac8_stack width=0.3u length=0.13u units=24
XNDB nd_1 copy nd_2 vss dac8_stack width=0.3u length=0.13u units=24
XNDC nd_2 copy nd_3 vss dac8_stack width=0.3u length=0.13u units=24
XNDD nd_3 copy nd_4 vss dac8_stack width=0.3u length=0.13u units=24
XNDE nd_4 copy nd_5 vss dac8_stack width=0.3u length=0.13u units=24
XNDF nd_5 copy vss vss dac8_stack width=0.3u length=0.13u units=24
XOAA oa_x copy oa_1 vss dac8_stack width=0.3u length=0.13u units=12
XOAB oa_1 copy oa_2 vss dac8_stack width=0.3u length=0.13u units=12
XOAC oa_2 copy oa_3 vss dac8_stack width=0.3u length=0.13u units=12
XOAD oa_3 copy oa_4 vss dac8_stack width=0.3u length=0.13u units=12
XOAE oa_4 copy oa_5 vss dac8_stack width=0.3u length=0.13u units=12
XOAF oa_5 copy vss vss dac8_stack width=0.3u length=0.13u units=12
XOBA ob_x copy ob_1 vss dac8_stack width=0.3u length=0.13u units=12
XOBB ob_1 copy ob_2 vss dac8_stack width=0.3u length=0.13u units=12
XOBC ob_2 copy ob_3 vss dac8_stack width=0.3u length=0.13u units=12
XOBD ob_3 copy ob_4 vss dac8_stack width=0.3u length=0.13u units=12
XOBE ob_4 copy ob_5 vss dac8_stack width=0.3u length=0.13u units=12
XOBF ob_5 copy vss vss dac8_stack width=0.3u length=0.13u units=12

* output tops, one on each inner node
* the trim reads the same tops that feed the tails, since a separate monitor top would differ
* from the tail's by its own mismatch, a quarter of which reaches the composite's current
XTAA top_a copy ta_1 vss dac8_stack width=0.3u length=0.13u units=12
XTAB ta_1 copy oa_x vss dac8_stack width=0.3u length=0.13u units=12
XTBA top_b copy tb_1 vss dac8_stack width=0.3u length=0.13u units=12
XTBB tb_1 copy ob_x vss dac8_stack width=0.3u length=0.13u units=12

* test steering on the tops' drains
* the tail switches are single devices, so that 128 nA drops well under a mV at the tails'
* code-255 rest; the monitor switches are stacks of three for their low leakage
XSTA tail_a test_b top_a vss sg13_lv_nmos w=0.3u l=0.13u
XSTB tail_b test_b top_b vss sg13_lv_nmos w=0.3u l=0.13u
XSMA idac_mon dac_test top_a vss dac8_stack width=0.15u length=0.13u units=1
XSMB idac_mon dac_test top_b vss dac8_stack width=0.15u length=0.13u units=1

* degeneration bias
* two units mirrored into deg_bias feed the replicas in the pair; one more unit on each tail
* takes back the 1 nA that each replica adds there
XUDEG deg_sink vbn_dac vss vss dac8_stack width=0.3u length=10u units=2
XPDEG deg_sink deg_sink vdd vdd sg13_lv_pmos w=1u l=6u
XPDEGO deg_bias deg_sink vdd vdd sg13_lv_pmos w=1u l=6u
XURA tail_a vbn_dac vss vss dac8_stack width=0.3u length=10u units=1
XURB tail_b vbn_dac vss vss dac8_stack width=0.3u length=10u units=1

* select inverter
XINVP test_b dac_test vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XINVN test_b dac_test vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends dac8
