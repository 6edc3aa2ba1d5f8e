* a capacitor already named as the first lumped one would be
.subckt clash a b vss
Cground0 a b 5e-17
.ends clash
