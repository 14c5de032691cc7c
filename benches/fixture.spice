.include ../cells/ldo.spice

* late inputs: 0 none, 1 IBIAS late, 2 VREF late
.param tlate=20u
.param biasstart={2u*abs(sgn(late-1))}
.param refstart={0.6*abs(sgn(late-2))}

* battery source resistance
rbat batsrc vbat 0.1

* reference through 10 kOhm
vrefsrc refsrc 0 pwl(0 {refstart} {tlate} {refstart} {tlate+1u} 0.6)
rref refsrc vref 10k

* bias current source with 10 MOhm and 1 pF across it
ibias vbat ibias pwl(0 {biasstart} {tlate} {biasstart} {tlate+1u} 2u)
rib vbat ibias 10meg
cib vbat ibias 1p

* select through 1 kOhm
rsel selsrc sel 1k

* the core's 200 pF on chip, and its current, which it draws only from a live
* output; an ideal sink drags VOUT negative before the regulator is up and sends
* the operating point search to solutions tens of volts below ground
bload vout 0 i=v(demand)*tanh(max(v(vout), 0)/50m)
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=10

* ground pin sensed apart from the load
vgnd vssdut 0 0
xdut vbat vssdut vout vref ibias sel ldo
