livenc bias_trim alone

xdut iref trim0 trim1 trim2 trim3 trim4 vbp vcp vcn vbp_sf vbn_dac vdd 0 bias_trim

vdd vdd 0 {vdd}

* reference and trim 16 through the channel's source impedances
iiref 0 iref 1u
riref iref 0 100meg
ciref iref 0 1p
vtrim_low trim_low 0 0
rtrim0 trim_low trim0 1k
rtrim1 trim_low trim1 1k
rtrim2 trim_low trim2 1k
rtrim3 trim_low trim3 1k
rtrim4 vdd trim4 1k

* a copy of the amplifier load M3 (cells/csa_amp.spice) held at 0.35 V of Vsd
XM3 m3d vbp vdd vdd sg13_lv_pmos w=4u l=4u
vm3 m3d 0 {vdd-0.35}

* the other lines carry the gates they drive in the channel, each at its working voltages: the load
* cascode M4, the input cascode M2, the follower's source and the DAC's 259 unit stacks, and every line
* its wire from channel_wires
XM4 m4d vcp m4s vdd sg13_lv_pmos w=4u l=1u
vm4s m4s 0 {vdd-0.35}
vm4d m4d 0 0.3
XM2 m2d vcn m2s 0 sg13_lv_nmos w=2u l=0.3u
vm2s m2s 0 0.15
vm2d m2d 0 0.3
XMS msd vbp_sf vdd vdd sg13_lv_pmos w=4u l=2u
vmsd msd 0 0.8
XDA dad vbn_dac da_1 0 sg13_lv_nmos w=0.3u l=10u m=259
XDB da_1 vbn_dac da_2 0 sg13_lv_nmos w=0.3u l=10u m=259
XDC da_2 vbn_dac 0 0 sg13_lv_nmos w=0.3u l=10u m=259
vdad dad 0 0.6

* the channel's own wire estimates on the bias lines, the others shorted to ground
.include $ROOT/cells/livenc_channel.spice
xwires 0 0 0 0 0 vbp vcp vcn vbp_sf vbn_dac 0 0 channel_wires

.save v(vdd) v(vbp) v(vcp) v(vcn) v(vbp_sf) v(vbn_dac) v(m3d) i(vm3) v(iref)
.control
set num_threads=1
* the figure prints only when the operating point holds the load copy at its Vsd
op
let held = abs(v(vdd) - v(m3d) - 0.35) lt 1e-3
if held and i(vm3) gt 0
  let load_ua = 1e6 * i(vm3)
  echo "load_ua = $&load_ua"
  print v(vbp) v(vcp) v(vcn) v(vbp_sf) v(vbn_dac) v(iref)
else
  echo "load_ua not measured: no operating point, or the load copy was not held at 0.35 V"
end
.endc
.end
