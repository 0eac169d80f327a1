`timescale 1ns/1ps

module encoder_bench;

    localparam real LSB = 0.0125;
    localparam int  LEAD = 10;
    localparam int  CLOCKS = 6;
    localparam int  FIRST_LEVEL = -12;
    localparam int  LAST_LEVEL = 75;

    typedef enum int {CLEAN, FINE_BELOW, FINE_ABOVE, COARSE, RANGE} fault_t;

    real        vinp;
    real        vinn;
    logic       clk;
    logic       pd;
    logic [5:0] dout;
    logic       ovr;

    int failures = 0;
    int checked[5] = '{0, 0, 0, 0, 0};

    waveform #(.PLUSARG("waveform")) stimulus (
        .vinp (vinp),
        .vinn (vinn),
        .clk  (clk),
        .pd   (pd)
    );

    niata_fold dut (
        .vinp (vinp),
        .vinn (vinn),
        .refp (1.6),
        .refn (0.8),
        .vdda (1.8),
        .vssa (0.0),
        .vddd (1.8),
        .vssd (0.0),
        .clk  (clk),
        .pd   (pd),
        .dout (dout),
        .ovr  (ovr)
    );

    // schedule: ten clocks of lead-in, then six conversions a level
    function automatic int level_of(input int sample);
        return FIRST_LEVEL + (sample - LEAD) / CLOCKS;
    endfunction

    function automatic bit scheduled(input int sample);
        return sample >= LEAD && level_of(sample) <= LAST_LEVEL;
    endfunction

    function automatic fault_t fault_of(input int sample);
        int     level;
        fault_t kind;
        level = level_of(sample);
        kind = CLEAN;
        case ((sample - LEAD) % CLOCKS)
            1: if (level >= 1 && level <= 63) kind = FINE_BELOW;
            2: if (level >= 0 && level <= 63) kind = FINE_ABOVE;
            3: if (level >= 8 && level <= 55) kind = COARSE;
            4: if ((level >= -8 && level <= 7) || (level >= 56 && level <= 71)) kind = RANGE;
        endcase
        return kind;
    endfunction

    // one fine bit per threshold, fine signal 0 crossing at 16, 32, 48 and 64
    function automatic int fault_bit(input int sample);
        int level;
        int target;
        level = level_of(sample);
        target = -1;
        case (fault_of(sample))
            FINE_BELOW: target = level % 16;
            FINE_ABOVE: target = (level + 1) % 16;
            COARSE:     target = (level + 8) / 16 - 1;
            RANGE:      target = level < 32 ? 0 : 1;
        endcase
        return target;
    endfunction

    // faults, from 3 ns after the falling edge until 1 ns after the capture
    fault_t fault = CLEAN;
    int     target = -1;
    event   apply;
    event   remove;

    for (genvar j = 0; j < 16; j++) begin : fine_fault
        always @(apply)
            if (fault == FINE_BELOW || fault == FINE_ABOVE)
                if (target == j) begin
                    if (dut.fine[j])
                        force dut.fine[j] = 1'b0;
                    else
                        force dut.fine[j] = 1'b1;
                    @(remove) release dut.fine[j];
                end
    end

    for (genvar i = 0; i < 3; i++) begin : coarse_fault
        always @(apply)
            if (fault == COARSE && target == i) begin
                if (dut.coarse[i])
                    force dut.coarse[i] = 1'b0;
                else
                    force dut.coarse[i] = 1'b1;
                @(remove) release dut.coarse[i];
            end
    end

    for (genvar r = 0; r < 2; r++) begin : range_fault
        always @(apply)
            if (fault == RANGE && target == r) begin
                if (dut.range[r])
                    force dut.range[r] = 1'b0;
                else
                    force dut.range[r] = 1'b1;
                @(remove) release dut.range[r];
            end
    end

    initial begin
        wait (stimulus.ready);
        for (int sample = 0; ; sample++) begin
            @(negedge clk);
            fault = scheduled(sample) ? fault_of(sample) : CLEAN;
            target = scheduled(sample) ? fault_bit(sample) : -1;
            #3 -> apply;
            @(posedge clk);
            #1 -> remove;
        end
    end

    // checks, each code read 0.6 periods after the second rising edge
    function automatic int ideal_code(input real vd);
        int code = $rtoi($floor(vd / LSB + 1.0e-9)) + 32;
        return code < 0 ? 0 : code > 63 ? 63 : code;
    endfunction

    task automatic check(input int sample, input logic [5:0] code, input logic flag);
        real    vd;
        int     level;
        int     ideal;
        logic   ideal_flag;
        bit     right;
        fault_t kind;

        level = level_of(sample);
        kind = fault_of(sample);
        vd = stimulus.differential_at(stimulus.first_edge_ns + sample * stimulus.period_ns);
        ideal = ideal_code(vd);
        ideal_flag = vd < -0.4 || vd > 0.4;
        if ((vd - (level - 31.5) * LSB) ** 2 > 1.0e-12) begin
            failures++;
            $display("sample %0d: vd %0.6f V where level %0d is planned", sample, vd, level);
            return;
        end

        case (kind)
            CLEAN:
                right = code === ideal && flag === ideal_flag;
            FINE_BELOW, FINE_ABOVE:
                right = !$isunknown(code) && !$isunknown(flag) && int'(code) - ideal <= 1
                        && ideal - int'(code) <= 1 && (!flag || code == 0 || code == 63);
            COARSE:
                right = code === ideal && flag === 1'b0;
            RANGE:
                right = code === (level < 32 ? 6'd0 : 6'd63) && flag === 1'b1;
        endcase
        checked[kind]++;
        if (!right) begin
            failures++;
            $display("sample %0d, level %0d, %s bit %0d: dout %0d ovr %b, ideal %0d ovr %b",
                     sample, level, kind.name(), fault_bit(sample), code, flag, ideal, ideal_flag);
        end
    endtask

    initial begin
        wait (stimulus.ready);
        for (int edge_count = 0; ; edge_count++) begin
            @(posedge clk);
            #(0.6 * stimulus.period_ns);
            if (edge_count >= 2 && scheduled(edge_count - 2))
                check(edge_count - 2, dout, ovr);
        end
    end

    initial begin
        int planned;
        int total;
        wait (stimulus.ready);
        #(stimulus.end_ns - $realtime);
        planned = (LAST_LEVEL - FIRST_LEVEL + 1) * CLOCKS;
        total = checked[CLEAN] + checked[FINE_BELOW] + checked[FINE_ABOVE] + checked[COARSE] + checked[RANGE];
        if (total != planned) begin
            failures++;
            $display("%0d conversions checked where %0d are planned", total, planned);
        end
        $display("checked %0d clean, %0d fine bubbles, %0d coarse and %0d range faults",
                 checked[CLEAN], checked[FINE_BELOW] + checked[FINE_ABOVE], checked[COARSE], checked[RANGE]);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
