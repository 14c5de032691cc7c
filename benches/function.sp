Bouvane function bench
.param sel=0 iload=100u late=0
.include fixture.spice

* power-up at 1.1 V, load steps, 1.8 V and back
vbat batsrc 0 pwl(0 0 10u {vdd})
vsel selsrc 0 pwl(0 0 150u 0 150.01u {vdd} 350u {vdd} 350.01u 0)
* the core draws its current only once it has a supply
bload vout 0 i=v(demand)*tanh(max(v(vout), 0)/50m)
vdemand demand 0 pwl(0 100u 70u 100u 71u 30m 110u 30m 111u 1m 260u 1m 261u 30m 300u 30m 301u 100u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 20n 460u uic

* settled points and their nominal outputs
meas tran v1 find v(vout) at=60u
meas tran v2 find v(vout) at=105u
meas tran v3 find v(vout) at=145u
meas tran v4 find v(vout) at=255u
meas tran v5 find v(vout) at=295u
meas tran v6 find v(vout) at=345u
meas tran v7 find v(vout) at=455u
compose errors values $&v1/1.1 $&v2/1.1 $&v3/1.1 $&v4/1.8 $&v5/1.8 $&v6/1.8 $&v7/1.1
let error = vecmax(abs(errors - 1)) * 100
echo "error_pct = $&error"

meas tran peak max v(vout)
echo "peak_v = $&peak"
wrdata function.dat v(vout)
.endc
.end
