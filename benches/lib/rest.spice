* rest guesses for the channel's operating point, with the channel as xdut
* without them Newton can miss the rest point at ss_cold, and ngspice's transient fallback then
* leaves the hold capacitor far from it, with the output on the rail for the whole record
.nodeset v(xdut.tail_a)=0.2 v(xdut.tail_b)=0.2 v(xdut.amp_out)=0.35 v(in)=0.6
