// ------------------------------------------------------------------------
// arbquad_trim_cosim.sv    trim controller wrapped for ngspice d_cosim
// ------------------------------------------------------------------------

// Every signal travels in one input and one output vector because vlnggen
// reorders scalar ports. d_cosim connects the first node of each list to
// the vector MSB.

module arbquad_trim_cosim (
    input  logic [4:0] din,
    output logic [7:0] dout
);

    arbquad_trim trim (
        .clk        (din[0]),
        .rst_n      (din[1]),
        .trim_start (din[2]),
        .cmp        (din[3]),
        .ena        (din[4]),
        .code       (dout[4:0]),
        .trim_en    (dout[5]),
        .trim_done  (dout[6]),
        .park       (dout[7])
    );

endmodule
