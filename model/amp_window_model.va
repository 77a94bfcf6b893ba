// =============================================================================
// amp_window_model.va -- amplitude detector and window comparator
// =============================================================================

`include "disciplines.vams"

module amp_window_model(xout, amp_lo, amp_hi);
    input xout;
    output amp_lo, amp_hi;
    electrical xout, amp_lo, amp_hi;
    electrical level, square1, square2, lo_state, hi_state;

    // -------------------------------------------------------------------------
    // Parameters: trips in volts peak-to-peak at XOUT, fitted per corner
    // -------------------------------------------------------------------------
    parameter real vlogic  = 1.2    from (0:inf);   // output high level (V)
    parameter real lo_rise = 0.66   from (0:inf);   // AMP_LO rises (Vpp)
    parameter real lo_fall = 0.64   from (0:inf);   // AMP_LO falls (Vpp)
    parameter real hi_rise = 0.82   from (0:inf);   // AMP_HI rises (Vpp)
    parameter real hi_fall = 0.80   from (0:inf);   // AMP_HI falls (Vpp)
    parameter real tlevel  = 20e-6  from (0:inf);   // DC level tracking (s)
    parameter real tsense  = 0.5e-6 from (0:inf);   // envelope filter, each of two poles (s)
    parameter real tflag   = 0.1e-6 from (0:inf);   // comparator response (s)
    parameter real width   = 1e-3   from (0:inf);   // comparator input softness (Vpp)

    real swing, pp, lo_trip, hi_trip;

    analog begin
        // DC level of XOUT, slow
        I(level) <+ V(level) - V(xout);
        I(level) <+ ddt(tlevel * V(level));

        // mean square of the swing, two poles
        swing = V(xout) - V(level);
        I(square1) <+ V(square1) - swing * swing;
        I(square1) <+ ddt(tsense * V(square1));
        I(square2) <+ V(square2) - V(square1);
        I(square2) <+ ddt(tsense * V(square2));
        pp = 2.0 * sqrt(2.0 * max(V(square2), 0.0) + 1e-18);

        // comparators: the trip moves from rise to fall as the state goes high
        lo_trip = lo_rise - (lo_rise - lo_fall) * V(lo_state);
        hi_trip = hi_rise - (hi_rise - hi_fall) * V(hi_state);
        I(lo_state) <+ V(lo_state) - 0.5 * (1.0 + tanh((pp - lo_trip) / width));
        I(lo_state) <+ ddt(tflag * V(lo_state));
        I(hi_state) <+ V(hi_state) - 0.5 * (1.0 + tanh((pp - hi_trip) / width));
        I(hi_state) <+ ddt(tflag * V(hi_state));

        V(amp_lo) <+ vlogic * V(lo_state);
        V(amp_hi) <+ vlogic * V(hi_state);
    end
endmodule
