// =============================================================================
// nevtal_cal_cosim.sv -- nevtal_cal with vector ports for d_cosim
// =============================================================================

`timescale 1ns/1ps

module nevtal_cal_cosim (
    input  logic [4:0] din,
    output logic [7:0] dout
);

    nevtal_cal cal (
        .CAL_CLK    (din[0]),
        .RST_N      (din[1]),
        .WAIT_SHORT (din[2]),
        .AMP_LO     (din[3]),
        .AMP_HI     (din[4]),
        .CODE       (dout[4:0]),
        .VALID      (dout[5]),
        .FAIL       (dout[6]),
        .IN_WINDOW  (dout[7])
    );

endmodule
