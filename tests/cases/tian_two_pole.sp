two-pole loop with a known margin, probed as the loop bench probes the regulator
* forward path: v(x) -> -gm v(x) into r1 || c1 -> ideal follower with 1 kOhm out
g1 n1 0 x 0 1m
r1 n1 0 1meg
c1 n1 0 159.155p
e2 m 0 n1 0 1
ro m y 1k
* break: x is the sensing side
vprobe x y dc 0 ac 1
iprobe 0 x dc 0 ac 0
rx x 0 1meg
cx x 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 80 0.1 1e10
let vx1 = v(x)
let vy1 = v(y)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 80 0.1 1e10
wrdata loop.dat ac1.vx1 ac1.vy1 i(vprobe)
.endc
.end
