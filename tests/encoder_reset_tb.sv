`timescale 1ns/1ps

module encoder_reset_tb;

    logic        clk = 1'b0;
    logic        pd = 1'bx;
    logic [15:0] fine = 'x;
    logic [2:0]  coarse = 'x;
    logic [1:0]  range = 'x;
    logic [5:0]  dout;
    logic        ovr;

    logic checking = 1'b0;
    int   unknown_outputs = 0;

    encoder dut (
        .clk    (clk),
        .pd     (pd),
        .fine   (fine),
        .coarse (coarse),
        .range  (range),
        .dout   (dout),
        .ovr    (ovr)
    );

    always #5 clk = ~clk;

    // outputs sampled on both clock edges and on every change once pd has risen
    always @(clk or dout or ovr) begin
        #0.1;
        if (checking && ($isunknown(dout) || $isunknown(ovr))) begin
            unknown_outputs++;
            $display("unknown output at %0t: dout %b ovr %b", $time, dout, ovr);
        end
    end

    initial begin
        // clock running with nothing defined, then pd
        repeat (2) @(posedge clk);
        #2;
        pd = 1'b1;
        #1;
        checking = 1'b1;

        // inputs stay unknown while asleep and for the two masked captures
        repeat (4) @(posedge clk);
        @(negedge clk);
        pd = 1'b0;
        repeat (2) @(posedge clk);

        // first decisions, a clean code 21
        @(negedge clk);
        fine = 16'hffc0;
        coarse = 3'b001;
        range = 2'b01;
        repeat (6) @(posedge clk);

        // a second sleep with unknown inputs
        @(negedge clk);
        pd = 1'b1;
        fine = 'x;
        coarse = 'x;
        range = 'x;
        repeat (3) @(posedge clk);
        @(negedge clk);
        pd = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk);
        fine = 16'h0001;
        coarse = 3'b011;
        range = 2'b01;
        repeat (6) @(posedge clk);

        if (dout !== 6'd32 || ovr !== 1'b0) begin
            unknown_outputs++;
            $display("final code %0d ovr %b, expected 32", dout, ovr);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
