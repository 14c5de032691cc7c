Bouvane load regulation bench
.param sel=1 iload=100u late=0
.include fixture.spice
.include guess.spice

vbat batsrc 0 {vdd}
vsel selsrc 0 {sel*vdd}
vdemand demand 0 {iload}

.control
set num_threads=1
op
alter vdemand dc = 30m
op
let regulation = abs(op1.v(vout) - op2.v(vout)) * 1000
echo "load_reg_mv = $&regulation"
.endc
.end
