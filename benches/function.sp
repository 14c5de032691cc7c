Bouvane function bench
.param sel=0 iload=100u late=0
.include fixture.spice

* power-up at 1.1 V, load steps, 1.8 V and back
vbat batsrc 0 pwl(0 0 10u {vdd})
vsel selsrc 0 pwl(0 0 190u 0 190.01u {vdd} 340u {vdd} 340.01u 0)
vdemand demand 0 pwl(0 100u 110u 100u 111u 30m 150u 30m 151u 1m 250u 1m 251u 30m 290u 30m 291u 100u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 20n 450u 0 50n uic

* the settled points and their nominal outputs are read from function.dat
wrdata function.dat v(vout)
.endc
.end
