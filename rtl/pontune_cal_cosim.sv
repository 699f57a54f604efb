`timescale 1ns / 1ps

// d_cosim wrapper with one input and one output vector, since vlnggen reorders ports
module pontune_cal_cosim (
    input  logic [10:0] din,
    output logic [15:0] dout
);

    pontune_cal core (
        .clk        (din[10]),
        .rst_n      (din[9]),
        .recal      (din[8]),
        .tm         (din[7]),
        .code_in    (din[6:1]),
        .decision   (din[0]),
        .code       (dout[15:10]),
        .master_code(dout[9:4]),
        .busy       (dout[3]),
        .reset_phase(dout[2]),
        .integrate  (dout[1]),
        .strobe     (dout[0])
    );

endmodule
