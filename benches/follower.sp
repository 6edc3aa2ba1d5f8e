pmos_sf follower
xdut in out vbp_sf vdd 0 pmos_sf

vdd vdd 0 {vdd}

* bias replica: a 1u/2u diode at 0.5 uA sets 2 uA in the 4u/2u source
ibias vbp_replica 0 0.5u
rbias vbp_replica 0 100meg
XMB vbp_replica vbp_replica vdd vdd sg13_lv_pmos w=1u l=2u
rbp vbp_replica vbp_sf 10k
cbp vbp_sf 0 1p

* gate near the amplifier's rest point, through its output impedance
vin source 0 dc 0.3 ac 1
rin source in 10k

cload out 0 100f

.save v(in) v(out) v(vbp_sf) v(vdd)
.control
set num_threads=1

op
let out_v = v(out)
let vsd_source_v = v(vdd) - v(out)
echo "out_v = $&out_v"
echo "vsd_source_v = $&vsd_source_v"

* a failed measure keeps the sentinel, so the gain prints only when it was found
ac dec 20 100k 10meg
let ratio = vm(out) / vm(in)
let gain_found = -1
meas ac gain_found find ratio at=1meg
if gain_found > 0
  echo "gain = $&gain_found"
else
  echo "gain measure failed"
end
.endc
.end
