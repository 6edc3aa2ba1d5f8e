* bias mirror and dac, block check
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.2
.param tailv=0.18 degv=0.33 monv=0.2 test=0 b0=1 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0
.include ../../cells/bias_trim.spice
.include ../../cells/dac8.spice
.option method=gear reltol=1e-4

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 1u
rref iref 0 100meg
cref iref 0 1p

* trim at mid-range
vlow low 0 0
rtrim0 trim0 low 1k
rtrim1 trim1 low 1k
rtrim2 trim2 low 1k
rtrim3 trim3 low 1k
rtrim4 trim4 vdd 1k
Xbias iref trim0 trim1 trim2 trim3 trim4 vbp vcp vcn vbp_sf vbn_dac vdd 0 bias_trim

* dac with its static inputs
vdac0 d0 0 {vdd*b0}
vdac1 d1 0 {vdd*b1}
vdac2 d2 0 {vdd*b2}
vdac3 d3 0 {vdd*b3}
vdac4 d4 0 {vdd*b4}
vdac5 d5 0 {vdd*b5}
vdac6 d6 0 {vdd*b6}
vdac7 d7 0 {vdd*b7}
vtest dt 0 {vdd*test}
rdac0 d0 dac0 1k
rdac1 d1 dac1 1k
rdac2 d2 dac2 1k
rdac3 d3 dac3 1k
rdac4 d4 dac4 1k
rdac5 d5 dac5 1k
rdac6 d6 dac6 1k
rdac7 d7 dac7 1k
rtest dt dac_test 1k
Xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac_test vbn_dac tail_a tail_b deg_bias idac_mon
+ vdd 0 dac8
vtail_a tail_a_hold 0 {tailv}
rtail_a tail_a tail_a_hold 1k
vtail_b tail_b_hold 0 {tailv}
rtail_b tail_b tail_b_hold 1k
vdeg deg_hold 0 {degv}
rdeg deg_bias deg_hold 1k
vmon mon_hold 0 {monv}
rmon idac_mon mon_hold 1k

* amplifier load and cascode into 0.35 V
XM3 m3d vbp vdd vdd sg13_lv_pmos w=4u l=4u
XM4 m4d vcp m3d vdd sg13_lv_pmos w=4u l=1u
vm4 m4d 0 0.35

* input device under its cascode, 4 uA forced into the cascode drain
im2 0 m2d 4u
XM2 m2d vcn m1d 0 sg13_lv_nmos w=2u l=0.3u
XM1 m1d m2d 0 0 sg13_lv_nmos w=0.5u l=0.13u

* follower source into 0.8 V
XSF sfd vbp_sf vdd vdd sg13_lv_pmos w=4u l=2u
vsf sfd 0 0.8

.control
set num_threads=1
op
echo "bias_supply_ua = $&@vdd[i]"
print v(vbp) v(vcp) v(vcn) v(vbp_sf) v(vbn_dac)
print i(vm4) v(m3d) v(m1d) i(vsf)

* dac at codes 1, 20 and 255 into the tails, then into idac_mon
* the tails also carry the always-on unit each, which the pair's replicas feed in the channel
foreach code 1 20 255
  let bits = $code
  let k = 0
  while k < 8
    let bit = floor(bits / 2) * 2 ne bits
    alterparam b$&k = $&bit
    let bits = floor(bits / 2)
    let k = k + 1
  end
  alterparam test = 0
  reset
  op
  let tail_a_na = -1e9 * i(vtail_a)
  let tail_b_na = -1e9 * i(vtail_b)
  let deg_bias_na = 1e9 * i(vdeg)
  echo "code $code tail_a_na = $&tail_a_na tail_b_na = $&tail_b_na deg_bias_na = $&deg_bias_na"
  alterparam test = 1
  reset
  op
  let mon_na = -1e9 * i(vmon)
  let tail_a_na = -1e9 * i(vtail_a)
  let tail_b_na = -1e9 * i(vtail_b)
  echo "code $code idac_mon_na = $&mon_na tail_a_na = $&tail_a_na tail_b_na = $&tail_b_na"
  set full_na = $&mon_na
end

* full scale at idac_mon held at 0.15 and 0.35 V, against the reading at 0.2 V
alterparam test = 1
alterparam monv = 0.15
reset
op
let low_na = -1e9 * i(vmon)
set low_na = $&low_na
alterparam monv = 0.35
reset
op
let high_na = -1e9 * i(vmon)
let rout_error_pct = 100 * (high_na - $low_na) / $full_na
echo "idac_mon_low_na = $low_na idac_mon_high_na = $&high_na rout_error_pct = $&rout_error_pct"
.endc
.end
