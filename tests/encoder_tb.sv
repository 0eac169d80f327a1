`timescale 1ns/1ps

module encoder_tb;

    logic        clk = 1'b0;
    logic        pd = 1'b1;
    logic [15:0] fine = '0;
    logic [2:0]  coarse = '0;
    logic [1:0]  range = 2'b01;
    logic [5:0]  dout;
    logic        ovr;

    int failures = 0;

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

    // comparator outputs for an input between thresholds level and level + 1
    function automatic logic [20:0] levels(input int level);
        int state;
        logic [15:0] f;
        logic [2:0]  c;
        state = ((level % 32) + 32) % 32;
        for (int j = 0; j < 16; j++)
            f[j] = (j <= state) && (state < j + 16);
        for (int i = 0; i < 3; i++)
            c[i] = level >= 16 * (i + 1);
        return {c, f, 2'b00};
    endfunction

    task automatic apply(input logic [15:0] f, input logic [2:0] c, input logic [1:0] r);
        @(negedge clk);
        fine = f;
        coarse = c;
        range = r;
    endtask

    // the code presented two rising edges after the capture edge
    task automatic convert(input logic [15:0] f, input logic [2:0] c, input logic [1:0] r,
                           output logic [5:0] code, output logic flag);
        apply(f, c, r);
        @(posedge clk);
        @(posedge clk);
        #1;
        code = dout;
        flag = ovr;
    endtask

    task automatic check(input string name, input int level, input logic [5:0] code,
                         input logic flag, input logic [5:0] want, input logic want_flag);
        if (code !== want || flag !== want_flag) begin
            failures++;
            $display("%s level %0d: dout %0d ovr %b, expected %0d ovr %b",
                     name, level, code, flag, want, want_flag);
        end
    endtask

    initial begin
        logic [20:0] bits;
        logic [15:0] f;
        logic [2:0]  c;
        logic [1:0]  r;
        logic [5:0]  code;
        logic        flag;
        int          error;

        repeat (3) @(posedge clk);
        @(negedge clk);
        pd = 1'b0;
        repeat (4) @(posedge clk);

        // clean codes
        for (int level = 0; level < 64; level++) begin
            bits = levels(level);
            convert(bits[17:2], bits[20:18], 2'b01, code, flag);
            check("clean", level, code, flag, level[5:0], 1'b0);
        end

        // single bubbles, every bit other than fine[0] at every code, and
        // fine[0] where its own threshold is next to the input
        for (int level = 0; level < 64; level++) begin
            for (int j = 0; j < 16; j++) begin
                bits = levels(level);
                if (j == 0 && !((level % 16) == 0 || (level % 16) == 15))
                    continue;
                f = bits[17:2];
                f[j] = ~f[j];
                convert(f, bits[20:18], 2'b01, code, flag);
                error = int'(code) - level;
                if (error > 1 || error < -1 || (flag && code != 0 && code != 63)) begin
                    failures++;
                    $display("bubble level %0d bit %0d: dout %0d ovr %b", level, j, code, flag);
                end
            end
        end

        // coarse comparator wrong within 8 LSB of its threshold
        for (int i = 0; i < 3; i++) begin
            for (int level = 16 * (i + 1) - 8; level < 16 * (i + 1) + 8; level++) begin
                bits = levels(level);
                c = bits[20:18];
                c[i] = ~c[i];
                convert(bits[17:2], c, 2'b01, code, flag);
                check("coarse", level, code, flag, level[5:0], 1'b0);
            end
        end

        // beyond full scale, range comparators right
        for (int level = -40; level < 0; level++) begin
            bits = levels(level);
            convert(bits[17:2], bits[20:18], 2'b00, code, flag);
            check("below", level, code, flag, 6'd0, 1'b1);
        end
        for (int level = 64; level < 104; level++) begin
            bits = levels(level);
            convert(bits[17:2], bits[20:18], 2'b11, code, flag);
            check("above", level, code, flag, 6'd63, 1'b1);
        end

        // range comparator wrong within 8 LSB of its threshold
        for (int level = -8; level < 0; level++) begin
            bits = levels(level);
            convert(bits[17:2], bits[20:18], 2'b01, code, flag);
            check("range0 wrong", level, code, flag, 6'd0, 1'b1);
        end
        for (int level = 64; level < 72; level++) begin
            bits = levels(level);
            convert(bits[17:2], bits[20:18], 2'b01, code, flag);
            check("range1 wrong", level, code, flag, 6'd63, 1'b1);
        end
        bits = levels(0);
        convert(bits[17:2], bits[20:18], 2'b00, code, flag);
        check("range0 early", 0, code, flag, 6'd0, 1'b1);
        bits = levels(63);
        convert(bits[17:2], bits[20:18], 2'b11, code, flag);
        check("range1 early", 63, code, flag, 6'd63, 1'b1);

        // latency of two rising edges
        bits = levels(10);
        convert(bits[17:2], bits[20:18], 2'b01, code, flag);
        bits = levels(50);
        apply(bits[17:2], bits[20:18], 2'b01);
        @(posedge clk);
        #1;
        check("latency, first edge", 50, dout, ovr, 6'd10, 1'b0);
        @(posedge clk);
        #1;
        check("latency, second edge", 50, dout, ovr, 6'd50, 1'b0);

        // pd clears at once and holds with the clock running
        @(negedge clk);
        #2;
        pd = 1'b1;
        #1;
        check("pd asserted", 50, dout, ovr, 6'd0, 1'b0);
        repeat (3) begin
            @(posedge clk);
            #1;
            check("pd held", 50, dout, ovr, 6'd0, 1'b0);
        end

        // after release, the first two captures are masked
        @(negedge clk);
        pd = 1'b0;
        for (int edge_count = 1; edge_count <= 3; edge_count++) begin
            @(posedge clk);
            #1;
            check("wake", edge_count, dout, ovr, 6'd0, 1'b0);
        end
        @(posedge clk);
        #1;
        check("wake, first code", 50, dout, ovr, 6'd50, 1'b0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
