// =============================================================================
// amp_window_model.va -- amplitude detector and window comparator
// =============================================================================

`include "disciplines.vams"

module amp_window_model(xout, amp_lo, amp_hi);
    input xout;
    output amp_lo, amp_hi;
    electrical xout, amp_lo, amp_hi;
    electrical level, square1, square2, peak, sensed, lo_state, hi_state;

    // -------------------------------------------------------------------------
    // Parameters: trips in volts peak-to-peak at XOUT, fitted per corner
    // -------------------------------------------------------------------------
    parameter real vlogic  = 1.2    from (0:inf);   // output high level (V)
    // Trips are given on the held level, twice the follower's output, which
    // lies a fixed step below the envelope where charge and droop balance
    parameter real lo_rise = 0.66   from (0:inf);   // AMP_LO rises (Vpp)
    parameter real lo_fall = 0.64   from (0:inf);   // AMP_LO falls (Vpp)
    parameter real hi_rise = 0.82   from (0:inf);   // AMP_HI rises (Vpp)
    parameter real hi_fall = 0.80   from (0:inf);   // AMP_HI falls (Vpp)
    parameter real tattack = 0.3e-6 from (0:inf);   // follower charging (s)
    parameter real droop   = 60e3   from [0:inf);   // follower droop at XOUT (V/s)
    parameter real tfilter = 1e-6   from (0:inf);   // comparator input filter (s)
    parameter real tlevel  = 20e-6  from (0:inf);   // DC level tracking (s)
    parameter real tsense  = 0.1e-6 from (0:inf);   // envelope filter, each of two poles (s)
    parameter real tflag   = 0.1e-6 from (0:inf);   // comparator response (s)
    parameter real width   = 1e-3   from (0:inf);   // comparator input softness (Vpp)
    parameter real soft    = 1e-3   from (0:inf);   // follower turn-on softness (V)

    real swing, amplitude, excess, charge, pp, lo_trip, hi_trip;

    analog begin
        // DC level of XOUT, slow
        I(level) <+ V(level) - V(xout);
        I(level) <+ ddt(tlevel * V(level));

        // Envelope from the mean square of the swing, two poles. Its 50 MHz
        // product is averaged by the integration, so uneven time steps bias
        // it by up to a few percent; the power-up holds 2 ns steps.
        swing = V(xout) - V(level);
        I(square1) <+ V(square1) - swing * swing;
        I(square1) <+ ddt(tsense * V(square1));
        I(square2) <+ V(square2) - V(square1);
        I(square2) <+ ddt(tsense * V(square2));
        amplitude = sqrt(2.0 * max(V(square2), 0.0) + 1e-18);

        // Peak follower on the envelope: charges with tattack while the
        // envelope is above the held level and droops at a constant rate, so
        // a rising envelope is seen at once and a falling one late. The
        // softplus keeps the charge smooth.
        excess = amplitude - V(peak);
        if (excess > 0)
            charge = excess + soft * ln(1.0 + exp(-excess / soft));
        else
            charge = soft * ln(1.0 + exp(excess / soft));
        I(peak) <+ ddt(V(peak));
        I(peak) <+ -charge / tattack + droop * tanh(V(peak) / soft);

        // comparator input filter, on the peak-to-peak value
        I(sensed) <+ V(sensed) - 2.0 * V(peak);
        I(sensed) <+ ddt(tfilter * V(sensed));
        pp = V(sensed);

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
