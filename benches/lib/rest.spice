* rest guesses for the channel's operating point, with the channel as xdut
* without them Newton can miss the rest point at ss_cold, and ngspice's transient fallback then
* leaves the hold capacitor far from it, with the output on the rail for the whole record
* the DAC's reference line and its tops' drains need guesses too: without them the operating point
* was lost at ss_cold, and with the reference line alone at ss_passives_bcs
.nodeset v(xdut.tail_a)=0.2 v(xdut.tail_b)=0.2 v(xdut.amp_out)=0.35 v(in)=0.6 v(xdut.vbn_dac)=0.3
+ v(xdut.xdac.top_a)=0.2 v(xdut.xdac.top_b)=0.2
