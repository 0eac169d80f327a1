module encoder (
    input  logic        clk,
    input  logic        pd,
    input  logic [15:0] fine,
    input  logic [2:0]  coarse,
    input  logic [1:0]  range,
    output logic [5:0]  dout,
    output logic        ovr
);

    logic [15:0] fine_q;
    logic [2:0]  coarse_q;
    logic [1:0]  range_q;
    logic [1:0]  warmup;

    logic [4:0]  ones;
    logic [4:0]  position;
    logic        cycle;
    logic [5:0]  code;
    logic        over;

    // comparator capture
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            fine_q   <= '0;
            coarse_q <= '0;
            range_q  <= '0;
        end else begin
            fine_q   <= fine;
            coarse_q <= coarse;
            range_q  <= range;
        end
    end

    // The first two captures after pd falls are masked, because the sr latches
    // hold no decision of their own until the first evaluation has completed.
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            warmup <= '0;
        else if (warmup != 2'd3)
            warmup <= warmup + 2'd1;
    end

    // position within two folds
    // The count leaves out fine_q[0], which only chooses the half: with it high
    // the position is the count, with it low 31 less the count, which is the
    // count inverted. No subtraction follows the count, to keep the path short
    // at the slow cold corner.
    always_comb begin
        ones = '0;
        for (int i = 1; i < 16; i++)
            ones = ones + {4'd0, fine_q[i]};
        position = fine_q[0] ? ones : ~ones;
    end

    // cycle pointer and range
    always_comb begin
        if (position < 5'd8)
            cycle = coarse_q[0];
        else if (position < 5'd24)
            cycle = coarse_q[1];
        else
            cycle = coarse_q[2];

        if (range_q[1]) begin
            code = 6'd63;
            over = 1'b1;
        end else if (!range_q[0]) begin
            code = 6'd0;
            over = 1'b1;
        end else if (position < 5'd8 && coarse_q[2]) begin
            code = 6'd63;
            over = 1'b1;
        end else if (position >= 5'd24 && !coarse_q[0]) begin
            code = 6'd0;
            over = 1'b1;
        end else begin
            code = {cycle, position};
            over = 1'b0;
        end
    end

    // output register
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            dout <= '0;
            ovr  <= 1'b0;
        end else if (warmup == 2'd3) begin
            dout <= code;
            ovr  <= over;
        end else begin
            dout <= '0;
            ovr  <= 1'b0;
        end
    end

endmodule
