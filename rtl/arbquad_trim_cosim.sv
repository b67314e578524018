// ------------------------------------------------------------------------
// arbquad_trim_cosim.sv    trim controller wrapped for ngspice d_cosim
// ------------------------------------------------------------------------

// Every signal travels in one input and one output vector because vlnggen
// reorders scalar ports. d_cosim connects the first node of each list to
// the vector MSB. The trim benches run the plain mode, so chop is tied
// low here and a chop-mode bench drives the chop_clk pin of the buffer.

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
        .chop       (1'b0),
        .code       (dout[4:0]),
        .trim_en    (dout[5]),
        .trim_done  (dout[6]),
        .park       (dout[7]),
        .chop_clk   ()
    );

endmodule
