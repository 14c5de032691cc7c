Bouvane accuracy bench
.param sel=0 iload=100u late=0
.include fixture.spice
.include guess.spice

vbat batsrc 0 {vdd}
vsel selsrc 0 {sel*vdd}
vdemand demand 0 {iload}
* nominal output, read by the control block
vnominal nominal 0 {1.1+0.7*sel}

.control
set num_threads=1
op
let error = abs(v(vout) / v(nominal) - 1) * 100
echo "error_pct = $&error"
.endc
.end
