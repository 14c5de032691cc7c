Bouvane ground current bench
.param sel=0 iload=100u late=0
.include fixture.spice
.include guess.spice

vbat batsrc 0 {vdd}
vsel selsrc 0 {sel*vdd}
vdemand demand 0 {iload}

.control
set num_threads=1
save i(vgnd) v(vout)
tran 10n 60u 0 50n
meas tran ground avg i(vgnd) from=40u to=60u
let microamps = ground * 1e6
echo "ignd_ua = $&microamps"
.endc
.end
