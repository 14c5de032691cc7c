Bouvane amplifier offset bench
.param load=0
.include ../cells/ldo_bias.spice
.include ../cells/ldo_ea.spice

* tracking currents at 0.1 mA (load=0) or 30 mA (load=1)
.param trk={0.1u+load*29.9u}
.param tail={17n+load*5u}

vbat vbat 0 {vdd}
vrefsrc refsrc 0 0.6
rref refsrc vref 10k
ibias vbat ibias 2u
rib vbat ibias 10meg
xbias vbat 0 ibias vbp vbn vcp vcn bias_ok vbpl ldo_bias

itail vbat tail {tail}
itrk vbat trk {trk}

* the ready latch has powered up; this dc loop drives FB far negative while
* B is held, which the regulator itself never does. the node set alone let
* source stepping settle one sample in the not-ready state, so 100 kOhm on the
* set node chooses the powered-up state, as the regulator's benches do
.nodeset v(ready)={vdd}
rwoke waking 0 100k

* dc loop that parks B at 1.5 V, leaving an error of offset/(1 + gain)
efb fb 0 vol='v(vref) - (v(b) - 1.5)'
xea vbat 0 vref fb b a tail trk vbp vbn vcp vcn bias_ok fold_fb ready waking vref_soft ldo_ea

.control
set num_threads=1
op
let offset = abs(v(fb) - v(vref)) * 1000
echo "offset_mv = $&offset"
.endc
.end
