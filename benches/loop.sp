Bouvane loop bench
.param sel=0 iload=100u late=0 segs=-1 diagnose=0
.include fixture.spice
.include guess.spice

vbat batsrc 0 {vdd}
vsel selsrc 0 {sel*vdd}
vdemand demand 0 {iload}

* schedule held inside its hysteresis band, 2 with both segments on, -1 free
.param holding={segs < 0 ? 0 : 1}
bhold2 xdut.xcore.xsched_cmp2 0 i={holding}*(v(xdut.xcore.xsched_cmp2) - {vdd*(segs > 1.5)})/10k
bhold1 xdut.xcore.xsched_cmp1 0 i={holding}*(v(xdut.xcore.xsched_cmp1) - {vdd*(segs > 0.5)})/10k

* Tian's probe replaces the wire from the buffer to the pass gates, which every
* loop crosses; the replica's tracking loops never reach the pass drains
vprobe xp xdut.pgb dc 0 ac 1
iprobe 0 xp dc 0 ac 0
rwprobe xp xdut.pg {20*sw_sky130_fd_pr__res_generic_m2_rs}

* the operating point's own print, with --at diagnose=1; each analysis solves
* its operating point again, and on the extracted core that is most of the run
.csparam diagnose={diagnose}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @r.xdut.rpg[resistance] = 1e12
if diagnose > 0.5
  op
  let segments = (v(xdut.xcore.xsched_cmp1) gt 1.5) + (v(xdut.xcore.xsched_cmp2) gt 1.5)
  echo "segments_on = $&segments"
  let vo_op = v(vout)
  let b_op = v(xdut.xcore.b)
  let pg_op = v(xdut.pg)
  echo "vout_op = $&vo_op"
  echo "b_op = $&b_op"
  echo "pg_op = $&pg_op"
end
ac dec 40 0.1 10g
let vx1 = v(xp)
let vy1 = v(xdut.pgb)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 0.1 10g
wrdata loop.dat ac1.vx1 ac1.vy1 i(vprobe)
.endc
.end
