// =============================================================================
// xo_core_model.va -- Pierce core as a saturating transconductance
// =============================================================================

`include "disciplines.vams"

module xo_core_model(xin, xout, b0, b1, b2, b3, b4);
    inout xin, xout;
    input b0, b1, b2, b3, b4;
    electrical xin, xout, b0, b1, b2, b3, b4;
    electrical bias, average;

    // -------------------------------------------------------------------------
    // Parameters, fitted per corner from the transistor core
    // -------------------------------------------------------------------------
    parameter real vlogic    = 1.2     from (0:inf);   // code pin high level (V)
    parameter real gm_zero   = 0.0;                    // transconductance at code 0 (S)
    parameter real gm_step   = 150e-6;                 // transconductance per code (S)
    parameter real gm_curve  = 0.0;                    // and per code squared (S)
    parameter real isat_step = 12e-6;                  // saturation current per code (A)
    parameter real isat_curve = 0.0;                   // and per code squared (A)
    parameter real head_zero = 0.4;                    // XOUT headroom above its trough at code 0 (V)
    parameter real head_step = 0.0;                    // and per code (V)
    parameter real knee      = 0.1     from (0:inf);   // NMOS triode knee (V)
    parameter real gout_zero = 30e-6;                  // output conductance at code 0 (S)
    parameter real gout_step = 2e-6;                   // and per code (S)
    parameter real rfb       = 1e6     from (0:inf);   // feedback resistance (ohm)
    parameter real cin_zero  = 0.5e-12;                // extra capacitance at XIN, code 0 (F)
    parameter real cin_step  = 0.0;                    // and per code (F)
    parameter real cin_curve = 0.0;                    // and per code squared (F)
    parameter real cout      = 0.5e-12 from [0:inf);   // extra capacitance at XOUT (F)
    parameter real cfb       = 0.1e-12 from [0:inf);   // XIN to XOUT capacitance (F)
    parameter real vmid      = 1.5;                    // DC level of both pins (V)
    parameter real tbias     = 10e-6   from (0:inf);   // bias settling time constant (s)
    parameter real taverage  = 2e-6    from (0:inf);   // stack's average current loop (s)

    real code, gm, isat, head, vin, sunk, gout, cin;

    analog begin
        // code from the logic's pins, then the bias's first-order lag
        code = (V(b0) + 2.0 * V(b1) + 4.0 * V(b2) + 8.0 * V(b3) + 16.0 * V(b4)) / vlogic;
        I(bias) <+ V(bias) - code;
        I(bias) <+ ddt(tbias * V(bias));

        // i = isat tanh(gm vin / isat) tanh((head + vout) / knee), sunk at
        // XOUT: the bias current's limit, then the NMOS leaving saturation
        // as XOUT's trough nears VSS
        gm   = max(gm_zero + (gm_step + gm_curve * V(bias)) * V(bias), 1e-9);
        isat = max((isat_step + isat_curve * V(bias)) * V(bias), 1e-12);
        head = head_zero + head_step * V(bias);
        vin  = V(xin) - vmid;
        sunk = isat * tanh(gm * vin / isat) * tanh((head + V(xout) - vmid) / knee);

        // The current source holds the stack's average current, so the
        // rectified part of the law is taken back over a few microseconds
        // and the pins keep their DC level.
        I(average) <+ V(average) - sunk;
        I(average) <+ ddt(taverage * V(average));
        I(xout) <+ sunk - V(average);

        // linear parts; the output conductance and the gate capacitance
        // follow the bias
        gout = max(gout_zero + gout_step * V(bias), 0.0);
        cin  = max(cin_zero + (cin_step + cin_curve * V(bias)) * V(bias), 0.0);
        I(xout)      <+ gout * (V(xout) - vmid);
        I(xin, xout) <+ V(xin, xout) / rfb;
        I(xin)       <+ ddt(cin * V(xin));
        I(xout)      <+ ddt(cout * V(xout));
        I(xin, xout) <+ ddt(cfb * V(xin, xout));
    end
endmodule
