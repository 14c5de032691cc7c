Bouvane range change bench
.param sel=0 iload=1m late=0 down=0
.include fixture.spice
.include guess.spice

vbat batsrc 0 {vdd}
* 1.1 to 1.8 V at 20 us, or back with down=1
vsel selsrc 0 pwl(0 {down*vdd} 20u {down*vdd} 20.01u {(1-down)*vdd})
vdemand demand 0 {iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 10n 140u 0 50n
wrdata vout.dat v(vout)
.endc
.end
