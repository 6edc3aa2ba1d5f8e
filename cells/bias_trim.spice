.subckt bias_trim_nmos_stack top gate bottom body params: width=0.3u length=0.13u units=1
XA top gate a body sg13_lv_nmos w={width} l={length} m={units}
XB a gate b body sg13_lv_nmos w={width} l={length} m={units}
XC b gate c body sg13_lv_nmos w={width} l={length} m={units}
XD c gate d body sg13_lv_nmos w={width} l={length} m={units}
XE d gate e body sg13_lv_nmos w={width} l={length} m={units}
XF e gate f body sg13_lv_nmos w={width} l={length} m={units}
XG f gate g body sg13_lv_nmos w={width} l={length} m={units}
XH g gate bottom body sg13_lv_nmos w={width} l={length} m={units}
.ends bias_trim_nmos_stack

.subckt bias_trim_pmos_stack top gate bottom body params: width=1u length=4u units=1
XA top gate a body sg13_lv_pmos w={width} l={length} m={units}
XB a gate b body sg13_lv_pmos w={width} l={length} m={units}
XC b gate c body sg13_lv_pmos w={width} l={length} m={units}
XD c gate d body sg13_lv_pmos w={width} l={length} m={units}
XE d gate e body sg13_lv_pmos w={width} l={length} m={units}
XF e gate f body sg13_lv_pmos w={width} l={length} m={units}
XG f gate g body sg13_lv_pmos w={width} l={length} m={units}
XH g gate bottom body sg13_lv_pmos w={width} l={length} m={units}
.ends bias_trim_pmos_stack

.subckt bias_trim iref trim0 trim1 trim2 trim3 trim4 vbp vcp vcn vbp_sf vbn_dac vdd vss

* reference diode stack
* a mirror unit is eight 0.3u/0.13u devices in series: the short-channel threshold keeps
* the 1.47 nA unit at Vgs near 0.17 V at ff_hot, where long devices already leak a nA,
* and 2.5 um2 of gate a unit keeps the ratio of 52 + t to 680 within about 3 %
XDC iref iref nb vss sg13_lv_nmos w=0.3u l=0.13u m=680 ; cascode diode, 680 units share 1 uA
XDB nb nb vss vss bias_trim_nmos_stack width=0.3u length=0.13u units=680

* first stage, 52 fixed units plus the binary trim
* the fixed units are built as the reference, so the first stage's ratio holds over the corners
XFX lsb nb vss vss bias_trim_nmos_stack width=0.3u length=0.13u units=52

* trim units
* a trim unit is four parallel strings of four stacks in series, 0.31u/0.13u devices, which carry
* the current of a fixed unit at the same gate voltage within 0.4 % at every corner
* all copies of one kit instance share its width and length draw, so the longer strings give a
* group a quarter of the threshold mismatch and half of the length mismatch of short units
* each switch is a stack of eight minimum devices, since one alone leaks 0.14 nA at ff_hot
XTS0 lsb trim0 t0 vss bias_trim_nmos_stack width=0.15u length=0.13u
XT0A t0 nb t0_1 vss bias_trim_nmos_stack width=0.31u length=0.13u units=4
XT0B t0_1 nb t0_2 vss bias_trim_nmos_stack width=0.31u length=0.13u units=4
XT0C t0_2 nb t0_3 vss bias_trim_nmos_stack width=0.31u length=0.13u units=4
XT0D t0_3 nb vss vss bias_trim_nmos_stack width=0.31u length=0.13u units=4
XTS1 lsb trim1 t1 vss bias_trim_nmos_stack width=0.15u length=0.13u
XT1A t1 nb t1_1 vss bias_trim_nmos_stack width=0.31u length=0.13u units=8
XT1B t1_1 nb t1_2 vss bias_trim_nmos_stack width=0.31u length=0.13u units=8
XT1C t1_2 nb t1_3 vss bias_trim_nmos_stack width=0.31u length=0.13u units=8
XT1D t1_3 nb vss vss bias_trim_nmos_stack width=0.31u length=0.13u units=8
XTS2 lsb trim2 t2 vss bias_trim_nmos_stack width=0.15u length=0.13u
XT2A t2 nb t2_1 vss bias_trim_nmos_stack width=0.31u length=0.13u units=16
XT2B t2_1 nb t2_2 vss bias_trim_nmos_stack width=0.31u length=0.13u units=16
XT2C t2_2 nb t2_3 vss bias_trim_nmos_stack width=0.31u length=0.13u units=16
XT2D t2_3 nb vss vss bias_trim_nmos_stack width=0.31u length=0.13u units=16
XTS3 lsb trim3 t3 vss bias_trim_nmos_stack width=0.15u length=0.13u
XT3A t3 nb t3_1 vss bias_trim_nmos_stack width=0.31u length=0.13u units=32
XT3B t3_1 nb t3_2 vss bias_trim_nmos_stack width=0.31u length=0.13u units=32
XT3C t3_2 nb t3_3 vss bias_trim_nmos_stack width=0.31u length=0.13u units=32
XT3D t3_3 nb vss vss bias_trim_nmos_stack width=0.31u length=0.13u units=32
XTS4 lsb trim4 t4 vss bias_trim_nmos_stack width=0.15u length=0.13u
XT4A t4 nb t4_1 vss bias_trim_nmos_stack width=0.31u length=0.13u units=64
XT4B t4_1 nb t4_2 vss bias_trim_nmos_stack width=0.31u length=0.13u units=64
XT4C t4_2 nb t4_3 vss bias_trim_nmos_stack width=0.31u length=0.13u units=64
XT4D t4_3 nb vss vss bias_trim_nmos_stack width=0.31u length=0.13u units=64

XFC pb iref lsb vss sg13_lv_nmos w=0.3u l=0.13u m=68 ; cascode at the mid-range density

* sinks for the replica branches, 1.47 nA a unit
* 97 units feed the load replica 143 nA, so M3 carries 4 uA at its working Vsd
* 85 units feed the cascode bias and 76 the follower replica, which runs 12 % high
* to make up for the stack's lower output resistance
XSBP sbp nb vss vss bias_trim_nmos_stack width=0.3u length=0.13u units=97
XCASBP vbp iref sbp vss sg13_lv_nmos w=0.3u l=0.13u m=97
XSCP scp nb vss vss bias_trim_nmos_stack width=0.3u length=0.13u units=85
XCASCP vcp iref scp vss sg13_lv_nmos w=0.3u l=0.13u m=85
XSSF ssf nb vss vss bias_trim_nmos_stack width=0.3u length=0.13u units=76
XCASSF vbp_sf iref ssf vss sg13_lv_nmos w=0.3u l=0.13u m=76

* amplifier load replica
* eight 1u/4u in series act as 1u/32u, a thirty-second of the load
XRBP vdd vbp vbp vdd bias_trim_pmos_stack width=1u length=4u

* follower source replica
* eight 1.07u/1.25u in series act as 1u/10u, a twentieth of the follower's source
* the extra width makes up for a stack of shorter devices being a little weaker
XRSF vdd vbp_sf vbp_sf vdd bias_trim_pmos_stack width=1.07u length=1.25u

* pmos cascode bias
* two triode devices in series set the load's drop below vdd near 0.35 V
XCPTA xp vcp cpt_1 vdd sg13_lv_pmos w=0.15u l=10u
XCPTB cpt_1 vcp vdd vdd sg13_lv_pmos w=0.15u l=10u
XRCP xp vcp vcp vdd bias_trim_pmos_stack width=1u length=1u

* nmos cascode bias
XSCN vdd vbp vcn vdd bias_trim_pmos_stack width=1u length=4u
XRCN vcn vcn xn vss bias_trim_nmos_stack width=0.5u length=0.3u
* two triode devices in series set the input device's drain near 0.15 V
XCNBA xn vcn cnb_1 vss sg13_lv_nmos w=0.15u l=7u
XCNBB cnb_1 vcn vss vss sg13_lv_nmos w=0.15u l=7u

* second stage, 25 to 1
XP2D pb pb vdd vdd sg13_lv_pmos w=1u l=10u m=25 ; 4 nA a unit
XP2O po pb vdd vdd sg13_lv_pmos w=1u l=10u m=1
XP2OC po vbp y vdd sg13_lv_pmos w=1u l=4u ; cascode from vbp, holds po within 0.14 V of pb while y moves by 0.44 V

* dac unit reference
* a plain diode would sit at 2 UT at ff_hot and leave the dac units 15 % above it, so a
* follower drives the gates and a cascode from vcn holds the reference drain
* the units' drains sit at the dac's PMOS diode, 0.53 to 0.76 V over the corners, out of the
* follower's reach at ff_hot, so the cascode is built of minimum devices, whose threshold
* moves x with the units' drains from 0.14 V at ss_cold to 0.23 V at ff_hot
XREFA x vbn_dac ref_1 vss sg13_lv_nmos w=0.3u l=10u m=4
XREFB ref_1 vbn_dac ref_2 vss sg13_lv_nmos w=0.3u l=10u m=4
XREFC ref_2 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u m=4
XRC y vcn rc_1 vss sg13_lv_nmos w=0.15u l=0.13u ; cascode, three minimum devices in series
XRCB rc_1 vcn rc_2 vss sg13_lv_nmos w=0.15u l=0.13u
XRCC rc_2 vcn x vss sg13_lv_nmos w=0.15u l=0.13u
XFOLA vdd y fol_1 vss sg13_lv_nmos w=0.15u l=0.13u ; follower, four minimum devices in series, about 16 nA
XFOLB fol_1 y fol_2 vss sg13_lv_nmos w=0.15u l=0.13u
XFOLC fol_2 y fol_3 vss sg13_lv_nmos w=0.15u l=0.13u
XFOLD fol_3 y vbn_dac vss sg13_lv_nmos w=0.15u l=0.13u
XFLDA vbn_dac vbn_dac fld_1 vss sg13_lv_nmos w=0.3u l=10u m=16
XFLDB fld_1 vbn_dac fld_2 vss sg13_lv_nmos w=0.3u l=10u m=16
XFLDC fld_2 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u m=16

* filter and loop compensation
* the dominant pole sits at y, since vbn_dac carries the gates of all 255 units
XCY y vss cap_cmim w=25u l=25u ; about 0.95 pF, a mos capacitor here would leak gate current out of the 4 nA branch
.ends bias_trim
