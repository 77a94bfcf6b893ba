// =============================================================================
// xo_core_model.va -- Pierce core as a saturating transconductance
// =============================================================================

`include "disciplines.vams"

module xo_core_model(xin, xout, b0, b1, b2, b3, b4);
    inout xin, xout;
    input b0, b1, b2, b3, b4;
    electrical xin, xout, b0, b1, b2, b3, b4;
    electrical bias;

    // -------------------------------------------------------------------------
    // Parameters, fitted per corner from the transistor core
    // -------------------------------------------------------------------------
    parameter real vlogic    = 1.2     from (0:inf);   // code pin high level (V)
    parameter real gm_zero   = 0.0;                    // transconductance at code 0 (S)
    parameter real gm_step   = 150e-6;                 // transconductance per code (S)
    parameter real gm_curve  = 0.0;                    // and per code squared (S)
    parameter real isat_step = 12e-6;                  // saturation current per code (A)
    parameter real isat_curve = 0.0;                   // and per code squared (A)
    parameter real gout      = 50e-6   from [0:inf);   // output conductance (S)
    parameter real rfb       = 1e6     from (0:inf);   // feedback resistance (ohm)
    parameter real cin       = 0.5e-12 from [0:inf);   // extra capacitance at XIN (F)
    parameter real cout      = 0.5e-12 from [0:inf);   // extra capacitance at XOUT (F)
    parameter real cfb       = 0.1e-12 from [0:inf);   // XIN to XOUT capacitance (F)
    parameter real vmid      = 1.5;                    // DC level of both pins (V)
    parameter real tbias     = 10e-6   from (0:inf);   // bias settling time constant (s)

    real code, gm, isat, vin;

    analog begin
        // code from the logic's pins, then the bias's first-order lag
        code = (V(b0) + 2.0 * V(b1) + 4.0 * V(b2) + 8.0 * V(b3) + 16.0 * V(b4)) / vlogic;
        I(bias) <+ V(bias) - code;
        I(bias) <+ ddt(tbias * V(bias));

        // i = isat tanh(gm vin / isat), sunk at XOUT
        gm   = max(gm_zero + (gm_step + gm_curve * V(bias)) * V(bias), 1e-9);
        isat = max((isat_step + isat_curve * V(bias)) * V(bias), 1e-12);
        vin  = V(xin) - vmid;
        I(xout) <+ isat * tanh(gm * vin / isat);

        // linear parts
        I(xout)      <+ gout * (V(xout) - vmid);
        I(xin, xout) <+ V(xin, xout) / rfb;
        I(xin)       <+ ddt(cin * V(xin));
        I(xout)      <+ ddt(cout * V(xout));
        I(xin, xout) <+ ddt(cfb * V(xin, xout));
    end
endmodule
