Bouvane accuracy bench
.param sel=0 iload=100u late=0
.include fixture.spice
.include guess.spice

vbat batsrc 0 {vdd}
vsel selsrc 0 {sel*vdd}
vdemand demand 0 {iload}
* nominal output, read by the control block
vnominal nominal 0 {1.1+0.7*sel}

* light load: the assist's enable pulled low from 10 us, a bench-only source
* that outruns the enable inverter
.param rest={iload < 1m ? 1 : 0}
vassistoff assistoff 0 pwl(0 0 10u 0 10.1u 1)
boff xdut.xcore.xslew_on 0 i={rest}*v(assistoff)*v(xdut.xcore.xslew_on)/100
.csparam rest={rest}

.control
set num_threads=1
if rest > 0.5
  * the transient's own operating point is the accuracy figure's, so light
  * load needs no op of its own
  save v(vout) v(nominal)
  tran 10n 20u 0 50n
  meas tran settled avg v(vout) from=8u to=10u
  meas tran nominal find v(nominal) at=1u
  meas tran start find v(vout) at=0
  let error = abs(start / nominal - 1) * 100
  echo "error_pct = $&error"
  meas tran off avg v(vout) from=18u to=20u
  let moved = abs(off - settled) * 1000
  echo "moved_mv = $&moved"
  meas tran late pp v(vout) from=5u to=10u
  let late_mv = late * 1000
  echo "late_pp_mv = $&late_mv"
else
  op
  let error = abs(v(vout) / v(nominal) - 1) * 100
  echo "error_pct = $&error"
end
.endc
.end
