Bouvane start-up bench
.param sel=0 iload=100u late=0
.include fixture.spice

* 10 us battery ramp
vbat batsrc 0 pwl(0 0 10u {vdd})
vsel selsrc 0 pwl(0 0 10u {sel*vdd})
vdemand demand 0 {iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
* 170 us, so that a bias or reference 20 us late still settles in the run
tran 10n 170u 0 50n uic
meas tran held max v(vout) from=0 to=19u
echo "off_v = $&held"
wrdata vout.dat v(vout)
.endc
.end
