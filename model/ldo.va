`include "constants.vams"
`include "disciplines.vams"

module ldo(VBAT, VSS, VOUT, VREF, IBIAS, SEL);
inout VBAT, VSS, VOUT, VREF, IBIAS, SEL;
electrical VBAT, VSS, VOUT, VREF, IBIAS, SEL;
electrical b, pg, pgf, a, gate, seg1, seg2, soft, sense, fall, trip;

// bias input
parameter real bias_ispec = 1e-6 from (0:inf);     // A, specific current of the IBIAS diode
parameter real bias_vt = 0.75;                     // V, threshold of the IBIAS diode
parameter real bias_n = 1.5 from (0:inf);          // -, slope factor of the IBIAS diode
parameter real bias_inom = 2.2e-6 from (0:inf);    // A, IBIAS current that the fits were taken at
parameter real iq = 50e-6 from [0:inf);            // A, quiescent current from VBAT not modelled elsewhere

// reference soft start
parameter real soft_res = 250e3 from (0:inf);      // Ohm
parameter real soft_cap = 20e-12 from (0:inf);     // F

// divider
parameter real div_k11 = 11.0/33.0 from (0:1);     // -, FB/VOUT with SEL high
parameter real div_k18 = 18.0/33.0 from (0:1);     // -, FB/VOUT with SEL low
parameter real div_res = 240e3 from (0:inf);       // Ohm, whole string
parameter real sel_width = 0.1 from (0:inf);       // V, smoothing of the SEL threshold

// amplifier
parameter real ea_n = 1.9 from (0:inf);            // -, slope factor of the input pair
parameter real ea_vos = 0.0;                       // V, input offset
parameter real ea_itail0 = 0.1e-6 from [0:inf);    // A, fixed tail
parameter real ea_isink = 0.77e-6 from [0:inf);    // A, folding sink on each side
parameter real ea_kret = 0.81 from [0:1);          // -, share of the tracking current returned from VBAT
parameter real ea_width = 20e-9 from (0:inf);      // A, smoothing of the folding limits
parameter real ea_gout = 1e-10 from [0:inf);       // S, output conductance at B

// output cascode and its booster
parameter real cas_ispec = 9e-6 from (0:inf);      // A, specific current of the output cascode
parameter real cas_n = 1.15 from (0:inf);          // -, effective slope factor, booster gain included
parameter real cas_tau = 0.4e-6 from (0:inf);      // s, booster integrator time constant
parameter real cas_ca = 0.7e-12 from (0:inf);      // F, parasitic capacitance at A
parameter real cas_kloss = 0.0 from [0:inf);       // 1/V, signal lost at A per amp of cascode current
parameter real cas_va = 0.39;                      // V, A held by the booster
parameter real cas_gain = 1e4 from (0:inf);        // -, booster gain at DC

// compensation and its schedule
parameter real cc_fixed = 0.5e-12 from (0:inf);    // F
parameter real cc_seg1 = 0.3e-12 from [0:inf);     // F, parked above sched_i1
parameter real cc_seg2 = 0.38e-12 from [0:inf);    // F, parked above sched_i2
parameter real sched_i1 = 0.3e-3 from (0:inf);     // A, pass current that parks segment 1
parameter real sched_i2 = 0.15e-3 from (0:inf);    // A, pass current that parks segment 2
parameter real sched_width = 0.1 from (0:inf);     // -, natural-log width of the schedule steps
parameter real switch_g = 1e-4 from (0:inf);       // S, segment switch conductance
parameter real cb_total = 1.8e-12 from (0:inf);    // F, from VBAT to B, C_B and B's parasitics

// follower
parameter real buf_gain = 0.978 from (0:inf);      // -, PG over B at constant current
parameter real buf_offset = 0.857;                 // V, PG - gain*B at buf_inom
parameter real buf_gout = 5.5e-4 from (0:inf);     // S, output conductance at buf_inom
parameter real buf_ispec = 6.8e-4 from (0:inf);    // A, specific current, weak to strong inversion
parameter real buf_inom = 27.8e-6 from (0:inf);    // A, follower current at which the three above hold
parameter real buf_ipu = 27.8e-6 from [0:inf);     // A, pull-up on PG
parameter real buf_cgs = 0.5e-12 from [0:inf);     // F, from B to PG

// pass device
parameter real pass_ispec = 17.7e-3 from (0:inf);  // A
parameter real pass_vt = 1.033;                    // V
parameter real pass_n = 1.79 from (0:inf);           // -, slope factor
parameter real pass_theta = 3.1 from [0:inf);      // 1/V, mobility reduction
parameter real pass_lambda = 0.083 from [0:inf);   // 1/V, channel-length modulation
parameter real pass_dibl = 0.0196 from [0:inf);    // V/V, threshold shift with source-drain voltage
parameter real pass_cgs0 = 7.9e-12 from [0:inf);   // F, gate-source below threshold
parameter real pass_cgs1 = 7.4e-12 from [0:inf);   // F, added by the channel
parameter real pass_cvt = 1.0;                     // V, centre of the channel step
parameter real pass_cw = 0.15 from (0:inf);        // V, width of the channel step
parameter real pass_cgd = 2.9e-12 from [0:inf);    // F
parameter real pass_cdrain = 5.0e-12 from [0:inf); // F, drain to VBAT besides cgd
parameter real pass_replica = 100.8/14000.0 from [0:inf); // -, replica gate width on PG over the pass width
parameter real pg_wire = 0.22e-12 from [0:inf);    // F, PG and PGB wiring

// load tracking
parameter real trk_tau = 2e-6 from (0:inf);        // s, low-pass on the replica gates
parameter real share_ratio = 200 from (0:inf);     // -, pass over the diode share on PG
// a replica is the pass law at its own gate shift, over its ratio and under its limiter
parameter real tail_ratio = 6009 from (0:inf);     // -, pass over the tail replica
parameter real tail_shift = 0.0;                   // V, tail replica threshold below the pass device's
parameter real tail_limit = 10e-6 from (0:inf);    // A, cap on the tail replica set by its VBP limiter
parameter real track_ratio = 1000 from (0:inf);    // -, pass over the sink replica
parameter real track_shift = 0.0;                  // V
parameter real track_limit = 40e-6 from (0:inf);   // A, cap on the sink replica set by its VBP limiter

// slew assist: sense capacitor into a common-gate input
parameter real sense_cap = 1e-12 from (0:inf);     // F
parameter real slew_tin = 2e-9 from (0:inf);       // s, input lag of the common-gate stage
// slope path, sinking at A beyond a threshold on the sense current, with a first-order lag
parameter real slope_ifall = 1e-6 from (0:inf);    // A, threshold with no pass current
parameter real slope_kfall = 0.0 from [0:inf);     // -, added to the threshold per amp of pass current
parameter real slope_gfall = 2 from [0:inf);       // -, current at A per sense current past the threshold
parameter real slope_ifmax = 10e-6 from (0:inf);   // A, bound
parameter real slope_width = 0.05e-6 from (0:inf); // A, smoothing of the threshold
parameter real slope_tlag = 20e-9 from (0:inf);    // s
parameter real slope_qkick = 0.0 from [0:inf);     // C, charge drawn from A as the path trips

analog function real softplus;
    input x;
    real x;
    begin
        if (x > 40.0)
            softplus = x;
        else if (x < -40.0)
            softplus = exp(x);
        else
            softplus = ln(1.0 + exp(x));
    end
endfunction

analog function real sigmoid;
    input x;
    real x;
    begin
        if (x >= 0.0)
            sigmoid = 1.0 / (1.0 + exp(-min(x, 80.0)));
        else
            sigmoid = exp(max(x, -80.0)) / (1.0 + exp(max(x, -80.0)));
    end
endfunction

analog function real ekv;
    input u;
    real u;
    real half;
    begin
        half = softplus(0.5 * u);
        ekv = half * half;
    end
endfunction

analog function real pass_current;
    input vsg, vsd, ispec, vt, n, theta, lambda, dibl, ut;
    real vsg, vsd, ispec, vt, n, theta, lambda, dibl, ut;
    real u, overdrive, saturation;
    begin
        u = (vsg - vt + dibl * abs(vsd)) / (n * ut);
        overdrive = 2.0 * n * ut * softplus(0.5 * u);
        saturation = overdrive + 4.0 * ut;
        pass_current = ispec * ekv(u) * (1.0 + lambda * abs(vsd)) / (1.0 + theta * overdrive)
                       * tanh(vsd / saturation);
    end
endfunction

analog function real clip;
    input value, limit;
    real value, limit;
    begin
        clip = value * limit / sqrt(value * value + limit * limit);
    end
endfunction

analog function real soft_clamp;
    input value, lower, upper, width;
    real value, lower, upper, width, top;
    begin
        top = upper - width * softplus((upper - value) / width);
        soft_clamp = lower + width * softplus((top - lower) / width);
    end
endfunction

real ut, vbat, vout, vsg, vsd, vsg_filtered;
real bias_current, bias_scale;
real sel_high, fb_ratio, fb;
real ipass, tail_replica, track_replica;
real tail, sink, returned, x, fb_side, ref_side;
real cascode, root0, slope0, buf_nut, buf_vt, follower;
real park1, park2, cc_sense, enabled, target_fall;
real channel_charge;

analog begin
    ut = $vt;
    vbat = V(VBAT, VSS);
    vout = V(VOUT, VSS);
    vsg = V(VBAT, pg);
    vsd = V(VBAT, VOUT);
    vsg_filtered = V(VBAT, pgf);

    // bias
    bias_current = bias_ispec * ekv((V(IBIAS, VSS) - bias_vt) / (bias_n * ut));
    I(IBIAS, VSS) <+ bias_current;
    bias_scale = bias_current / bias_inom;
    I(VBAT, VSS) <+ iq * bias_scale;

    // soft start and divider
    I(soft, VSS) <+ (V(soft, VSS) - V(VREF, VSS)) / soft_res;
    I(soft, VSS) <+ ddt(soft_cap * V(soft, VSS));
    sel_high = sigmoid((V(SEL, VSS) - 0.5 * vbat) / sel_width);
    fb_ratio = div_k18 + (div_k11 - div_k18) * sel_high;
    fb = fb_ratio * vout;
    I(VOUT, VSS) <+ vout / div_res;

    // pass device and its replicas
    ipass = pass_current(vsg, vsd, pass_ispec, pass_vt, pass_n, pass_theta, pass_lambda, pass_dibl, ut);
    I(VBAT, VOUT) <+ ipass;
    I(VBAT, pg) <+ pass_current(vsg, vsg, pass_ispec, pass_vt, pass_n, pass_theta, pass_lambda,
                                pass_dibl, ut) / share_ratio;

    // pass gate charge, replica gates included
    channel_charge = pass_cgs1 * pass_cw * softplus((vsg - pass_cvt) / pass_cw);
    I(VBAT, pg) <+ ddt((1.0 + pass_replica) * (pass_cgs0 * vsg + channel_charge));
    I(pg, VOUT) <+ ddt(pass_cgd * V(pg, VOUT));
    I(VOUT, VBAT) <+ ddt(pass_cdrain * V(VOUT, VBAT));
    I(pg, VSS) <+ ddt(pg_wire * V(pg, VSS));

    // load tracking low-pass
    I(pgf, pg) <+ V(pgf, pg) / 1e6;
    I(pgf, VBAT) <+ ddt(trk_tau / 1e6 * V(pgf, VBAT));

    // slew assist, sinking at A; current in uA on a lag node
    I(VOUT, sense) <+ ddt(sense_cap * V(VOUT, sense));
    I(sense, VSS) <+ V(sense, VSS) * sense_cap / slew_tin;
    cc_sense = -V(sense, VSS) * sense_cap / slew_tin;
    enabled = sigmoid((bias_scale - 0.5) / 0.05);
    target_fall = clip(slope_gfall * slope_width * softplus((cc_sense - slope_ifall - slope_kfall * ipass) / slope_width),
                       slope_ifmax);
    I(fall, VSS) <+ ddt(slope_tlag * V(fall, VSS)) + V(fall, VSS) - 1e6 * target_fall;
    I(trip, VSS) <+ ddt(slope_tlag * V(trip, VSS)) + V(trip, VSS)
                    - sigmoid((cc_sense - slope_ifall - slope_kfall * ipass) / slope_width);
    I(a, VSS) <+ 1e-6 * enabled * V(fall, VSS);
    I(a, VSS) <+ enabled * slope_qkick * max(ddt(V(trip, VSS)), 0.0);

    // amplifier currents, limited by the folding branches
    tail_replica = clip(max(pass_current(vsg_filtered + tail_shift, vsd, pass_ispec, pass_vt, pass_n, pass_theta,
                                         pass_lambda, pass_dibl, ut), 0.0) / tail_ratio,
                        bias_scale * tail_limit);
    track_replica = clip(max(pass_current(vsg_filtered + track_shift, vsd, pass_ispec, pass_vt, pass_n,
                                          pass_theta, pass_lambda, pass_dibl, ut), 0.0) / track_ratio,
                         bias_scale * track_limit);
    tail = bias_scale * ea_itail0 + tail_replica;
    sink = bias_scale * ea_isink + track_replica;
    returned = ea_kret * track_replica;
    x = (V(soft, VSS) - fb - ea_vos) / (2.0 * ea_n * ut);
    fb_side = soft_clamp(0.5 * tail * (1.0 + tanh(x)), tail - sink, sink - returned, ea_width);
    ref_side = tail - fb_side;
    I(VBAT, b) <+ sink - fb_side;
    I(a, VSS) <+ sink - ref_side;
    I(b, VSS) <+ ea_gout * V(b, VSS);
    I(VBAT, b) <+ ddt(cb_total * V(VBAT, b));

    // output cascode, booster as an integrator on its gate
    cascode = cas_ispec * ekv((V(gate, VSS) - V(a, VSS)) / (cas_n * ut));
    I(b, a) <+ cascode;
    I(gate, VSS) <+ ddt(1e-12 * V(gate, VSS));
    I(gate, VSS) <+ -1e-12 * (cas_va - V(a, VSS) - V(gate, VSS) / cas_gain) / cas_tau;
    I(a, VSS) <+ ddt(cas_ca * V(a, VSS));
    I(a, VSS) <+ cas_kloss * (sink - ref_side) * (V(a, VSS) - cas_va);

    // compensation, the segments parked on a replica of A above their currents
    I(VOUT, a) <+ ddt(cc_fixed * V(VOUT, a));
    park1 = sigmoid(ln(max(ipass, 1e-9) / sched_i1) / sched_width);
    park2 = sigmoid(ln(max(ipass, 1e-9) / sched_i2) / sched_width);
    I(VOUT, seg1) <+ ddt(cc_seg1 * V(VOUT, seg1));
    I(VOUT, seg2) <+ ddt(cc_seg2 * V(VOUT, seg2));
    I(seg1, a) <+ switch_g * (1.0 - park1) * V(seg1, a);
    I(seg2, a) <+ switch_g * (1.0 - park2) * V(seg2, a);
    I(seg1, VSS) <+ switch_g * park1 * (V(seg1, VSS) - cas_va);
    I(seg2, VSS) <+ switch_g * park2 * (V(seg2, VSS) - cas_va);

    // follower
    root0 = 2.0 * ln(exp(sqrt(buf_inom / buf_ispec)) - 1.0);
    slope0 = softplus(0.5 * root0) * sigmoid(0.5 * root0);
    buf_nut = buf_ispec * slope0 / buf_gout;
    buf_vt = buf_offset - root0 * buf_nut;
    follower = buf_ispec * ekv((V(pg, VSS) - buf_gain * V(b, VSS) - buf_vt) / buf_nut)
               * tanh(V(pg, VSS) / 0.1);
    I(pg, VSS) <+ follower;
    I(VBAT, pg) <+ bias_scale * buf_ipu * tanh(vsg / 0.1);
    I(b, pg) <+ ddt(buf_cgs * V(b, pg));
end
endmodule
