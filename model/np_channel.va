// np_channel_model: smooth-conductance model of one np_channel, for OpenVAF
// ddt and smooth functions only: OpenVAF compiles cross, timer, transition, idtmod and absdelay
// but gives wrong results with them.

`include "constants.vams"
`include "disciplines.vams"

// first-order lag of a state node towards a target, with its own time constant each way
`define LAG(node, target, tau_rise, tau_fall) \
    I(node) <+ g_state * (V(node) - (target)) / \
        ((tau_fall) + ((tau_rise) - (tau_fall)) * 0.5 * (1 + tanh(((target) - V(node)) / lag_switch))); \
    I(node) <+ g_state * ddt(V(node));

module np_channel_model(HVDD, HVSS, VDD, VGND, IREF, UP, DOWN, RZP, RZN, TX, SLEEP, OUT, RXN);
    inout HVDD, HVSS, VDD, VGND, IREF, UP, DOWN, RZP, RZN, TX, SLEEP, OUT, RXN;
    electrical HVDD, HVSS, VDD, VGND, IREF, UP, DOWN, RZP, RZN, TX, SLEEP, OUT, RXN;

    // common node of the RZ pairs, T/R switch side
    electrical XR;

    // Every state node is a share of its swing (0 V off, 1 V on), so lags and thresholds read the
    // same on every path. A shifter output that turns its path on jumps most of the way and then
    // creeps while it charges the driver and floating gate behind it, so it is the sum of a fast
    // and a slow lag.

    // shifter stages: delay lag, then a fast and a slow output lag
    electrical mp_delay, mp_fast, mp_slow, mn_delay, mn_fast, mn_slow;
    electrical rzp_delay, rzp_fast, rzp_slow, rzn_delay, rzn_fast, rzn_slow;

    // inner gates
    electrical mp_gate, mn_gate, rzp_gate, rzn_gate, shunt_gate, series_gate;

    // output stage and pairs: each conducts like g_on near zero drop, and no more than i_sat
    // (square law in the gate's overdrive) across a large one
    parameter real mp_g_on = 0.01 from (0:inf);         // MP on-conductance (S)
    parameter real mp_i_sat = 0.02 from (0:inf);        // MP current limit, gate fully on (A)
    parameter real mp_lag = 10e-12 from (0:inf);        // MP gate lag behind its shifter, turn-on (s)
    parameter real mp_lag_off = 10e-12 from (0:inf);    // the same, turn-off (s)
    parameter real mn_g_on = 0.01 from (0:inf);         // MN on-conductance (S)
    parameter real mn_i_sat = 0.02 from (0:inf);        // MN current limit (A)
    parameter real mn_lag = 10e-12 from (0:inf);        // MN gate lag, turn-on (s)
    parameter real mn_lag_off = 10e-12 from (0:inf);    // MN gate lag, turn-off (s)
    parameter real rzp_g_on = 0.01 from (0:inf);        // RZP pair on-conductance (S)
    parameter real rzp_i_sat = 0.02 from (0:inf);       // RZP pair current limit (A)
    parameter real rzp_lag = 1.5e-9 from (0:inf);       // RZP gate lag behind DP, turn-on (s)
    parameter real rzp_lag_off = 1.5e-9 from (0:inf);   // the same, turn-off (s)
    parameter real rzn_g_on = 0.01 from (0:inf);        // RZN pair on-conductance (S)
    parameter real rzn_i_sat = 0.02 from (0:inf);       // RZN pair current limit (A)
    parameter real rzn_lag = 10e-12 from (0:inf);       // RZN gate release lag behind XN (s)
    parameter real rzn_lag_off = 0.2e-9 from (0:inf);   // RZN gate lag, turn-off (s)
    parameter real rzn_release = 0.9 from (0:inf);      // XN less RZN's VGS and OUT when the release ends (V)
    parameter real rzn_droop = 0.03 from [0:1);         // share of OUT's rise that the floating gate loses
    parameter real rzn_hold = 1e-3 from (0:inf);        // decay of the floating gate's charge (s)

    // shifters, each way (on: the path turns on)
    parameter real mp_shift_on = 2.0e-9 from (0:inf);   // UP to PG delay lag, turn-on (s)
    parameter real mp_shift_off = 2.0e-9 from (0:inf);  // the same, turn-off (s)
    parameter real mp_slew_on = 0.5e-9 from (0:inf);    // PG fast output lag, turn-on (s)
    parameter real mp_creep_on = 2.0e-9 from (0:inf);   // PG slow output lag, turn-on (s)
    parameter real mp_jump = 0.8 from [0:1];            // share of the PG swing in the fast lag
    parameter real mp_slew_off = 0.3e-9 from (0:inf);   // PG output lag, turn-off (s)
    parameter real mn_shift_on = 2.0e-9 from (0:inf);   // DOWN to NG delay lag, turn-on (s)
    parameter real mn_shift_off = 2.0e-9 from (0:inf);  // the same, turn-off (s)
    parameter real mn_slew_on = 0.5e-9 from (0:inf);    // NG fast output lag, turn-on (s)
    parameter real mn_creep_on = 2.0e-9 from (0:inf);   // NG slow output lag, turn-on (s)
    parameter real mn_jump = 0.8 from [0:1];            // share of the NG swing in the fast lag
    parameter real mn_slew_off = 0.3e-9 from (0:inf);   // NG output lag, turn-off (s)
    parameter real rzp_shift_on = 2.0e-9 from (0:inf);  // RZP to DP delay lag, turn-on (s)
    parameter real rzp_shift_off = 2.0e-9 from (0:inf); // the same, turn-off (s)
    parameter real rzp_slew_on = 0.2e-9 from (0:inf);   // DP fast output lag, turn-on (s)
    parameter real rzp_creep_on = 3.0e-9 from (0:inf);  // DP slow output lag, turn-on (s)
    parameter real rzp_jump = 0.7 from [0:1];           // share of the DP swing in the fast lag
    parameter real rzp_slew_off = 1.0e-9 from (0:inf);  // DP output lag, turn-off (s)
    parameter real rzn_shift_on = 2.0e-9 from (0:inf);  // RZN to XN delay lag, turn-on (s)
    parameter real rzn_shift_off = 2.0e-9 from (0:inf); // the same, turn-off (s)
    parameter real rzn_slew_on = 0.5e-9 from (0:inf);   // XN fast output lag, turn-on (s)
    parameter real rzn_creep_on = 1.0e-9 from (0:inf);  // XN slow output lag, turn-on (s)
    parameter real rzn_jump = 0.9 from [0:1];           // share of the XN swing in the fast lag
    parameter real rzn_slew_off = 0.5e-9 from (0:inf);  // XN output lag, turn-off (s)

    // T/R switch
    parameter real shunt_g_on = 0.4 from (0:inf);       // shunt on-conductance, XR to VGND (S)
    parameter real shunt_lag = 0.5e-9 from (0:inf);     // shunt gate lag behind TX and SLEEP (s)
    parameter real series_g_on = 0.08 from (0:inf);     // series on-conductance, XR to RXN (S)
    parameter real series_lag = 0.5e-9 from (0:inf);    // series gate lag behind TX and SLEEP (s)

    // conductance shape, shared by every path
    parameter real g_off = 1.0e-9 from (0:inf);         // off-conductance of every path (S)
    parameter real i_floor = 1.0e-12 from (0:inf);      // least current limit, keeps a path's current defined when off (A)
    parameter real threshold = 0.25 from (0:1);         // share of the gate swing where a path starts to conduct
    parameter real knee = 0.02 from (0:1);              // softness of that threshold, share of the swing

    // nodes and supplies
    parameter real c_out = 2.0e-12 from [0:inf);        // OUT to VGND, drains of MP, MN and both pairs (F)
    parameter real c_xr = 1.0e-12 from [0:inf);         // XR to VGND, pair drains, shunt and series (F)
    parameter real c_rail = 15e-12 from [0:inf);        // on-chip decoupling of each rail to VGND (F)
    parameter real c_pin = 10e-15 from [0:inf);         // each command pin to VGND (F)
    parameter real i_vdd = 20e-6 from [0:inf);          // VDD draw while awake (A)
    parameter real i_shift = 50e-6 from [0:inf);        // HV rail draw of each active shifter (A)
    parameter real r_iref = 60e3 from (0:inf);          // IREF pin to VGND (Ohm)

    // internals
    parameter real logic_width = 0.05 from (0:inf);     // command decode width around VDD/2 (V)
    parameter real lag_switch = 0.02 from (0:inf);      // width of the choice between rise and fall lags
    parameter real regen = 0.03 from (0:inf);           // width of each shifter's threshold, share of the swing
    parameter real release_knee = 2e-3 from (0:inf);    // width of RZN's one-way release, share of the span
    parameter real g_state = 1.0e-3 from (0:inf);       // scale of the state nodes' currents (S)

    real half, up_on, down_on, rzp_on, rzn_on, tx_on, sleep_on, awake, receive;
    real g_shunt, g_series, full;
    real on_mp, on_mn, on_rzp, on_rzn;
    real span, xn_share, rzn_target;

    // path current: g times a small drop, no more than limit across a large one
    analog function real limited;
        input g, limit, drop;
        real g, limit, drop;
        begin
            limited = g * drop / sqrt(1 + (g * drop / limit) * (g * drop / limit));
        end
    endfunction

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else if (x < -40)
                softplus = exp(x);
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog function real conduct;
        input gate, threshold, knee;
        real gate, threshold, knee;
        begin
            conduct = softplus((gate - threshold) / knee);
        end
    endfunction

    analog begin
        // command decode
        half = 0.5 * V(VDD, VGND);
        up_on = 0.5 * (1 + tanh((V(UP, VGND) - half) / logic_width));
        down_on = 0.5 * (1 + tanh((V(DOWN, VGND) - half) / logic_width));
        rzp_on = 0.5 * (1 + tanh((V(RZP, VGND) - half) / logic_width));
        rzn_on = 0.5 * (1 + tanh((V(RZN, VGND) - half) / logic_width));
        tx_on = 0.5 * (1 + tanh((V(TX, VGND) - half) / logic_width));
        sleep_on = 0.5 * (1 + tanh((V(SLEEP, VGND) - half) / logic_width));
        awake = 1 - sleep_on;
        receive = (1 - tx_on) * awake;

        // shifters: each command, gated by sleep, through a delay lag, a threshold and the output lags
        `LAG(mp_delay, up_on * awake, mp_shift_on, mp_shift_off)
        `LAG(mp_fast, 0.5 * (1 + tanh((V(mp_delay) - 0.5) / regen)), mp_slew_on, mp_slew_off)
        `LAG(mp_slow, 0.5 * (1 + tanh((V(mp_delay) - 0.5) / regen)), mp_creep_on, mp_slew_off)
        `LAG(mn_delay, down_on * awake, mn_shift_on, mn_shift_off)
        `LAG(mn_fast, 0.5 * (1 + tanh((V(mn_delay) - 0.5) / regen)), mn_slew_on, mn_slew_off)
        `LAG(mn_slow, 0.5 * (1 + tanh((V(mn_delay) - 0.5) / regen)), mn_creep_on, mn_slew_off)
        `LAG(rzp_delay, rzp_on * awake, rzp_shift_on, rzp_shift_off)
        `LAG(rzp_fast, 0.5 * (1 + tanh((V(rzp_delay) - 0.5) / regen)), rzp_slew_on, rzp_slew_off)
        `LAG(rzp_slow, 0.5 * (1 + tanh((V(rzp_delay) - 0.5) / regen)), rzp_creep_on, rzp_slew_off)
        `LAG(rzn_delay, rzn_on * awake, rzn_shift_on, rzn_shift_off)
        `LAG(rzn_fast, 0.5 * (1 + tanh((V(rzn_delay) - 0.5) / regen)), rzn_slew_on, rzn_slew_off)
        `LAG(rzn_slow, 0.5 * (1 + tanh((V(rzn_delay) - 0.5) / regen)), rzn_creep_on, rzn_slew_off)

        // inner gates
        `LAG(mp_gate, mp_jump * V(mp_fast) + (1 - mp_jump) * V(mp_slow), mp_lag, mp_lag_off)
        `LAG(mn_gate, mn_jump * V(mn_fast) + (1 - mn_jump) * V(mn_slow), mn_lag, mn_lag_off)
        `LAG(rzp_gate, rzp_jump * V(rzp_fast) + (1 - rzp_jump) * V(rzp_slow), rzp_lag, rzp_lag_off)

        // RZN's gate is its VGS as a share of the HVSS span. XN releases it upwards only, towards XN
        // less the release offset less OUT, so a release that ends while OUT is already rising keeps
        // a lower VGS. It then floats on its MIM, losing the droop's share of OUT's rise, until XN
        // falls past half its swing and pulls it off. With no burst since wake-up it stays off in
        // receive, as the pair does. The span is kept above zero for Newton's first steps.
        span = sqrt(V(VGND, HVSS) * V(VGND, HVSS) + 1e-4);
        xn_share = rzn_jump * V(rzn_fast) + (1 - rzn_jump) * V(rzn_slow);
        rzn_target = (V(HVSS, VGND) + xn_share * span - rzn_release - V(OUT, VGND)) / span;
        I(rzn_gate) <+ ddt(g_state * (V(rzn_gate) + rzn_droop * V(OUT, VGND) / span));
        I(rzn_gate) <+ -g_state * release_knee * softplus((rzn_target - V(rzn_gate)) / release_knee) / rzn_lag;
        I(rzn_gate) <+ g_state * 0.5 * (1 - tanh((xn_share - 0.5) / regen)) * V(rzn_gate) / rzn_lag_off;
        I(rzn_gate) <+ g_state * V(rzn_gate) / rzn_hold;

        `LAG(shunt_gate, 1 - receive, shunt_lag, shunt_lag)
        `LAG(series_gate, receive, series_lag, series_lag)

        // path conductances, each g_on with its gate fully on
        full = conduct(1.0, threshold, knee);
        on_mp = conduct(V(mp_gate), threshold, knee) / full;
        on_mn = conduct(V(mn_gate), threshold, knee) / full;
        on_rzp = conduct(V(rzp_gate), threshold, knee) / full;
        on_rzn = conduct(V(rzn_gate), threshold, knee) / full;
        g_shunt = g_off + shunt_g_on * conduct(V(shunt_gate), threshold, knee) / full;
        g_series = g_off + series_g_on * conduct(V(series_gate), threshold, knee) / full;

        // switch paths
        I(HVDD, OUT) <+ g_off * V(HVDD, OUT) + limited(mp_g_on * on_mp, mp_i_sat * on_mp * on_mp + i_floor, V(HVDD, OUT));
        I(OUT, HVSS) <+ g_off * V(OUT, HVSS) + limited(mn_g_on * on_mn, mn_i_sat * on_mn * on_mn + i_floor, V(OUT, HVSS));
        I(OUT, XR) <+ 2 * g_off * V(OUT, XR) + limited(rzp_g_on * on_rzp, rzp_i_sat * on_rzp * on_rzp + i_floor, V(OUT, XR))
            + limited(rzn_g_on * on_rzn, rzn_i_sat * on_rzn * on_rzn + i_floor, V(OUT, XR));
        I(XR, VGND) <+ g_shunt * V(XR, VGND);
        I(XR, RXN) <+ g_series * V(XR, RXN);

        // node capacitances
        I(OUT, VGND) <+ c_out * ddt(V(OUT, VGND));
        I(XR, VGND) <+ c_xr * ddt(V(XR, VGND));
        I(HVDD, VGND) <+ c_rail * ddt(V(HVDD, VGND));
        I(VGND, HVSS) <+ c_rail * ddt(V(VGND, HVSS));
        I(VDD, VGND) <+ c_rail * ddt(V(VDD, VGND));
        I(UP, VGND) <+ c_pin * ddt(V(UP, VGND));
        I(DOWN, VGND) <+ c_pin * ddt(V(DOWN, VGND));
        I(RZP, VGND) <+ c_pin * ddt(V(RZP, VGND));
        I(RZN, VGND) <+ c_pin * ddt(V(RZN, VGND));
        I(TX, VGND) <+ c_pin * ddt(V(TX, VGND));
        I(SLEEP, VGND) <+ c_pin * ddt(V(SLEEP, VGND));

        // bias and shifter draw
        I(IREF, VGND) <+ V(IREF, VGND) / r_iref;
        I(VDD, VGND) <+ i_vdd * awake;
        I(HVDD, VGND) <+ i_shift * (V(mp_delay) + V(rzp_delay));
        I(VGND, HVSS) <+ i_shift * (V(mn_delay) + V(rzn_delay));
    end
endmodule
