Bouvane supply rejection bench
.param sel=0 iload=30m late=0
.include fixture.spice
.include guess.spice

vbat batsrc 0 dc {vdd} ac 1
vsel selsrc 0 {sel*vdd}
vdemand demand 0 {iload}

.control
set num_threads=1
ac dec 20 1k 10meg
wrdata psr.dat vm(vout)
meas ac ripple find vm(vout) at=50k
let rejection = -20 * log10(ripple)
echo "psr_db = $&rejection"
.endc
.end
