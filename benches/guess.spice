* ready latch already set, as it is after power-up
* the latch is bistable in an operating point, and held not ready it gives a
* valid solution with the pass device off; 100 kOhm on its set node chooses the
* powered-up state and carries under 2 uA there
rwoke xdut.xcore.xea_waking 0 100k

* start near regulation, with the schedule in the state that the load gives
* its comparators have a metastable balance that an operating point can land on,
* with both switches of a segment half on
.param guess_seg2={iload < 0.13m ? vdd : 0} guess_seg1={iload < 0.27m ? vdd : 0}
.nodeset v(vout)={1.1+0.7*sel} v(xdut.xcore.ready)={vdd} v(xdut.xcore.xea_waking)=0
.nodeset v(xdut.xcore.xsched_cmp2)={guess_seg2} v(xdut.xcore.xsched_cmp1)={guess_seg1}
