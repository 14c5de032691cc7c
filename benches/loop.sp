Bouvane loop bench
.param sel=0 iload=100u late=0
.include fixture.spice

vbat batsrc 0 {vdd}
vsel selsrc 0 {sel*vdd}
iload vout 0 {iload}

* Tian's probe replaces the wire from the buffer to the pass gates, which every
* loop crosses; the replica's tracking loops never reach the pass drains
vprobe xp xdut.pgb dc 0 ac 1
iprobe 0 xp dc 0 ac 0
rwprobe xp xdut.pg {20*sw_sky130_fd_pr__res_generic_m2_rs}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @r.xdut.rpg[resistance] = 1e12
ac dec 40 0.1 10g
let vx1 = v(xp)
let vy1 = v(xdut.pgb)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 0.1 10g
wrdata loop.dat ac1.vx1 ac1.vy1 i(vprobe)
.endc
.end
