module encoder_cosim (
    input  logic [22:0] din,
    output logic [6:0]  dout_all
);

    // din = {range, coarse, fine, pd, clk}, dout_all = {ovr, dout}
    encoder core (
        .clk    (din[0]),
        .pd     (din[1]),
        .fine   (din[17:2]),
        .coarse (din[20:18]),
        .range  (din[22:21]),
        .dout   (dout_all[5:0]),
        .ovr    (dout_all[6])
    );

endmodule
