Bouvane function bench
.param sel=0 iload=100u late=0
.include fixture.spice

* power-up at 1.1 V, load steps, 1.8 V and back
vbat batsrc 0 pwl(0 0 10u {vdd})
vsel selsrc 0 pwl(0 0 190u 0 190.01u {vdd} 340u {vdd} 340.01u 0)
* the core draws its current only once it has a supply
bload vout 0 i=v(demand)*tanh(max(v(vout), 0)/50m)
vdemand demand 0 pwl(0 100u 110u 100u 111u 30m 150u 30m 151u 1m 250u 1m 251u 30m 290u 30m 291u 100u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 20n 450u uic

* settled points and their nominal outputs, the first at the start-up limit
meas tran v1 find v(vout) at=100u
meas tran v2 find v(vout) at=145u
meas tran v3 find v(vout) at=185u
meas tran v4 find v(vout) at=245u
meas tran v5 find v(vout) at=285u
meas tran v6 find v(vout) at=335u
meas tran v7 find v(vout) at=445u
compose errors values $&v1/1.1 $&v2/1.1 $&v3/1.1 $&v4/1.8 $&v5/1.8 $&v6/1.8 $&v7/1.1
let error = vecmax(abs(errors - 1)) * 100
echo "error_pct = $&error"

meas tran peak max v(vout)
echo "peak_v = $&peak"
wrdata function.dat v(vout)
.endc
.end
