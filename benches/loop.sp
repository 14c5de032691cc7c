Bouvane loop bench
.param sel=0 iload=100u late=0
.include fixture.spice

vbat batsrc 0 {vdd}
vsel selsrc 0 {sel*vdd}
iload vout 0 {iload}

* Tian's probe replaces the wire from the pass drains to VOUT
vprobe xp xdut.drn dc 0 ac 1
iprobe 0 xp dc 0 ac 0
rwprobe xp vout {2*sw_sky130_fd_pr__res_generic_m4_rs}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @r.xdut.rwire[resistance] = 1e12
ac dec 40 0.1 10g
let vx1 = v(xp)
let vy1 = v(xdut.drn)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 0.1 10g
wrdata loop.dat ac1.vx1 ac1.vy1 i(vprobe)
.endc
.end
