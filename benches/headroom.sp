Bouvane amplifier headroom bench
.param sel=0 iload=30m late=0
.include fixture.spice
.include guess.spice

vbat batsrc 0 {vdd}
vsel selsrc 0 {sel*vdd}
vdemand demand 0 {iload}

.control
set num_threads=1
op
let over_a = v(xdut.xcore.b) - v(xdut.xcore.a)
let b_level = v(xdut.xcore.b)
let pass_vsg = v(vbat) - v(xdut.pg)
echo "b_minus_a_v = $&over_a"
echo "b_v = $&b_level"
echo "pass_vsg_v = $&pass_vsg"

* amplifier gain at its operating point, the reference driven at 10 Hz
alter @vrefsrc[acmag] = 1
ac lin 1 10 10
let error = v(xdut.xcore.xea_vref_soft) - v(xdut.fb)
let gain_db = 20 * log10(mag(v(xdut.xcore.b)) / mag(error))
echo "ea_gain_db = $&gain_db"
.endc
.end
