`timescale 1ns/1ps

module niata_fold #(
    parameter int STEP_PS = 10
) (
    input  real        vinp,
    input  real        vinn,
    input  real        refp,
    input  real        refn,
    input  real        vdda,
    input  real        vssa,
    input  real        vddd,
    input  real        vssd,
    input  logic       clk,
    input  logic       pd,
    output logic [5:0] dout,
    output logic       ovr
);

    import niata_fold_text::*;

    localparam real PI = 3.14159265358979;
    localparam real REFERENCE = 0.8;
    localparam real FOLD = 0.4;
    localparam int  LOWEST = -16;
    localparam int  HIGHEST = 80;
    localparam real STEP_NS = STEP_PS * 1.0e-3;

    // corner parameters
    string path;
    string corner;
    real   hold_bandwidth_ghz;
    real   tau_ns;
    real   step_decay;
    real   step_lag;
    real   hold_edge_ps;
    real   hold_memory;
    real   comparator_noise_uv;
    real   decision_ps;
    real   decision_large_ps;
    real   wake_ns;
    real   pedestal_vd[5];
    real   pedestal_error[5];
    real   settle_tau_ns[16];
    real   offset[16];
    real   crossing[1:64];
    real   slope[1:64];
    real   coarse_threshold[3];
    real   range_threshold[2];
    int    seed = 1;

    // parameter file

    int scalar_line[8];
    int pedestal_rows;
    int settle_line[16];
    int offset_line[16];
    int threshold_line[1:64];
    int coarse_line[3];
    int range_line[2];

    task automatic fail(input int number, input string message);
        $fatal(1, "%s:%0d: %s", path, number, message);
    endtask

    function automatic string scalar_name(input int index);
        case (index)
            0: return "corner";
            1: return "hold_bandwidth_ghz";
            2: return "hold_edge_ps";
            3: return "hold_memory";
            4: return "comparator_noise_uv";
            5: return "decision_ps";
            6: return "decision_large_ps";
            default: return "wake_ns";
        endcase
    endfunction

    function automatic int scalar_index(input string key);
        for (int index = 0; index < 8; index++)
            if (key == scalar_name(index))
                return index;
        return -1;
    endfunction

    task automatic read_scalar(input int number, input string line, input int index);
        real value;
        if (word_count(line) != 2)
            fail(number, $sformatf("%0d words where %s takes 2", word_count(line), scalar_name(index)));
        if (scalar_line[index] != 0)
            fail(number, $sformatf("%s given twice, first on line %0d", scalar_name(index), scalar_line[index]));
        scalar_line[index] = number;
        if (index == 0) begin
            corner = word(line, 1);
            return;
        end
        if (!is_number(word(line, 1)))
            fail(number, $sformatf("'%s' is not a number", word(line, 1)));
        value = to_real(word(line, 1));
        case (index)
            1: hold_bandwidth_ghz = value;
            2: hold_edge_ps = value;
            3: hold_memory = value;
            4: comparator_noise_uv = value;
            5: decision_ps = value;
            6: decision_large_ps = value;
            default: wake_ns = value;
        endcase
        if ((index == 1 && value <= 0.0) || (index == 3 && (value <= -1.0 || value >= 1.0))
                || (index == 5 && value <= 0.0) || (index == 6 && value <= 0.0)
                || (index != 3 && value < 0.0))
            fail(number, $sformatf("%s %s is out of range", scalar_name(index), word(line, 1)));
    endtask

    // key, row index, then numbers
    task automatic read_row(input int number, input string line, input string key,
                            input int words, input int first, input int last, output int index);
        if (word_count(line) != words)
            fail(number, $sformatf("%0d words where a %s row has %0d", word_count(line), key, words));
        if (!is_index(word(line, 1)) || to_index(word(line, 1)) < first || to_index(word(line, 1)) > last)
            fail(number, $sformatf("%s row '%s' is not one of %0d to %0d", key, word(line, 1), first, last));
        for (int column = 2; column < words; column++)
            if (!is_number(word(line, column)))
                fail(number, $sformatf("'%s' is not a number", word(line, column)));
        index = to_index(word(line, 1));
    endtask

    task automatic read_line(input int number, input string line);
        string key;
        int    index;
        key = word(line, 0);
        if (scalar_index(key) >= 0) begin
            read_scalar(number, line, scalar_index(key));
        end else if (key == "pedestal") begin
            if (word_count(line) != 3 || !is_number(word(line, 1)) || !is_number(word(line, 2)))
                fail(number, "a pedestal row is a vd level and a held error, in volts");
            if (pedestal_rows == 5)
                fail(number, "more than 5 pedestal rows");
            pedestal_vd[pedestal_rows] = to_real(word(line, 1));
            pedestal_error[pedestal_rows] = to_real(word(line, 2));
            if (pedestal_rows > 0 && pedestal_vd[pedestal_rows] <= pedestal_vd[pedestal_rows - 1])
                fail(number, "pedestal levels do not rise");
            pedestal_rows++;
        end else if (key == "settle_tau_ns") begin
            read_row(number, line, key, 3, 0, 15, index);
            if (settle_line[index] != 0)
                fail(number, $sformatf("settle_tau_ns %0d given twice", index));
            settle_line[index] = number;
            settle_tau_ns[index] = to_real(word(line, 2));
            if (settle_tau_ns[index] < 0.0)
                fail(number, "settle_tau_ns must not be negative");
        end else if (key == "offset") begin
            read_row(number, line, key, 3, 0, 15, index);
            if (offset_line[index] != 0)
                fail(number, $sformatf("offset %0d given twice", index));
            offset_line[index] = number;
            offset[index] = to_real(word(line, 2));
        end else if (key == "threshold") begin
            read_row(number, line, key, 4, 1, 64, index);
            if (threshold_line[index] != 0)
                fail(number, $sformatf("threshold %0d given twice", index));
            threshold_line[index] = number;
            crossing[index] = to_real(word(line, 2));
            slope[index] = to_real(word(line, 3));
            if (slope[index] == 0.0)
                fail(number, $sformatf("threshold %0d has no slope", index));
        end else if (key == "coarse") begin
            read_row(number, line, key, 3, 16, 48, index);
            if (index % 16 != 0)
                fail(number, "coarse rows are 16, 32 and 48");
            if (coarse_line[index / 16 - 1] != 0)
                fail(number, $sformatf("coarse %0d given twice", index));
            coarse_line[index / 16 - 1] = number;
            coarse_threshold[index / 16 - 1] = to_real(word(line, 2));
        end else if (key == "range") begin
            read_row(number, line, key, 3, 0, 64, index);
            if (index != 0 && index != 64)
                fail(number, "range rows are 0 and 64");
            if (range_line[index / 64] != 0)
                fail(number, $sformatf("range %0d given twice", index));
            range_line[index / 64] = number;
            range_threshold[index / 64] = to_real(word(line, 2));
        end else begin
            fail(number, $sformatf("unknown key '%s'", key));
        end
    endtask

    // every key present with its row count
    task automatic check_complete(input int number);
        int missing;
        for (int index = 0; index < 8; index++)
            if (scalar_line[index] == 0)
                fail(number, $sformatf("no %s line before the end", scalar_name(index)));
        if (pedestal_rows != 5)
            fail(number, $sformatf("%0d pedestal rows where 5 are needed", pedestal_rows));
        missing = 0;
        foreach (settle_line[index])
            missing += settle_line[index] == 0;
        if (missing > 0)
            fail(number, $sformatf("%0d of 16 settle_tau_ns rows missing", missing));
        missing = 0;
        foreach (offset_line[index])
            missing += offset_line[index] == 0;
        if (missing > 0)
            fail(number, $sformatf("%0d of 16 offset rows missing", missing));
        missing = 0;
        foreach (threshold_line[index])
            missing += threshold_line[index] == 0;
        if (missing > 0)
            fail(number, $sformatf("%0d of 64 threshold rows missing", missing));
        missing = 0;
        foreach (coarse_line[index])
            missing += coarse_line[index] == 0;
        if (missing > 0)
            fail(number, $sformatf("%0d of 3 coarse rows missing", missing));
        missing = 0;
        foreach (range_line[index])
            missing += range_line[index] == 0;
        if (missing > 0)
            fail(number, $sformatf("%0d of 2 range rows missing", missing));
        if (decision_large_ps > decision_ps)
            fail(scalar_line[6], "decision_large_ps exceeds decision_ps");
    endtask

    task automatic read_parameters;
        int    file;
        string line;
        int    number = 0;
        bit    ended = 1'b0;

        if (!$value$plusargs("niata_fold_params=%s", path))
            $fatal(1, "no parameter file given (+niata_fold_params=PATH)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: no such file", path);
        while ($fgets(line, file) > 0) begin
            number++;
            if (ended) begin
                if (!is_blank_line(line))
                    fail(number, "text after the end line");
            end else if (number == 1) begin
                if (word_count(line) != 3 || word(line, 0) != "niata-fold" || word(line, 1) != "model"
                        || word(line, 2) != "parameters")
                    fail(number, "not a model parameter file");
            end else if (word_count(line) == 1 && word(line, 0) == "end") begin
                check_complete(number);
                ended = 1'b1;
            end else begin
                read_line(number, line);
            end
        end
        $fclose(file);
        if (!ended)
            fail(number + 1, "truncated, no end line");
    endtask

    initial begin
        read_parameters();
        if ($value$plusargs("niata_fold_seed=%d", seed) && seed == 0)
            $fatal(1, "the seed must not be 0");
        $display("niata_fold: %s corner from %s, seed %0d", corner, path, seed);
        $display("niata_fold: comparator noise %0.1f uV rms, an estimate from .noise", comparator_noise_uv);
        tau_ns = 1.0 / (2.0 * PI * hold_bandwidth_ghz);
        step_decay = $exp(-STEP_NS / tau_ns);
        step_lag = tau_ns / STEP_NS * (1.0 - step_decay);
    end

    // clock gate
    logic enable = 1'b0;
    logic gated_clk;

    always_latch
        if (!clk)
            enable = !pd;

    assign gated_clk = clk & enable;

    // bias wake-up, time 0 counting as a release
    real release_ns = 0.0;

    always @(negedge pd)
        release_ns = $realtime;

    // track-and-hold
    real node = 0.0;
    real node_ns = 0.0;
    real input_then = 0.0;
    bit  tracking = 1'b1;
    real held = 0.0;
    real held_before = 0.0;
    real hold_ns = 0.0;

    function automatic real pedestal(input real level);
        if (level <= pedestal_vd[0])
            return pedestal_error[0];
        for (int row = 1; row < 5; row++)
            if (level <= pedestal_vd[row])
                return pedestal_error[row - 1] + (pedestal_error[row] - pedestal_error[row - 1])
                       * (level - pedestal_vd[row - 1]) / (pedestal_vd[row] - pedestal_vd[row - 1]);
        return pedestal_error[4];
    endfunction

    // exact one-pole step for an input moving linearly since the last one
    task follow;
        real input_now;
        real span;
        real lag;
        input_now = vinp - vinn;
        span = $realtime - node_ns;
        if (span > 0.0) begin
            lag = (input_now - input_then) / span * tau_ns;
            node = input_now - lag + (node - input_then + lag) * $exp(-span / tau_ns);
        end
        node_ns = $realtime;
        input_then = input_now;
    endtask

    // The stimulus may change the input at the same grid instant, so each
    // step reads it after a #0. Whole steps use the decay worked out once.
    always begin : track
        real step_input;
        wait (tracking);
        #((($rtoi($realtime * 1000.0 + 0.5) / STEP_PS) + 1) * STEP_NS - $realtime);
        #0;
        if (tracking)
            follow();
        while (tracking) begin
            #(STEP_NS);
            #0;
            if (tracking) begin
                step_input = vinp - vinn;
                node = step_input + (node - input_then) * step_decay - (step_input - input_then) * step_lag;
                node_ns = $realtime;
                input_then = step_input;
            end
        end
    end

    always @(posedge gated_clk) begin : hold
        #(hold_edge_ps * 1.0e-3);
        #0;
        follow();
        tracking = 1'b0;
        held_before = held;
        held = (1.0 - hold_memory) * (node + pedestal(node)) + hold_memory * held_before;
        hold_ns = $realtime;
    end

    always @(negedge gated_clk) begin : resume
        #(decision_ps * 1.0e-3);
        node = held;
        node_ns = $realtime;
        input_then = vinp - vinn;
        tracking = 1'b1;
    end

    // Thresholds are extended by one fold beyond full scale, as the folders
    // keep folding past either end of the ladder (fine signal m also crosses
    // at m - 16 and m + 64). The encoder relies on those crossings when a
    // range comparator is wrong.
    real threshold[LOWEST:HIGHEST];
    real gain[LOWEST:HIGHEST];
    real coarse_limit[3];
    real range_limit[2];
    real table_scale = 0.0;

    task build_thresholds(input real scale);
        for (int k = 1; k <= 64; k++) begin
            threshold[k] = crossing[k] * scale + offset[k % 16] / slope[k];
            gain[k] = slope[k] < 0.0 ? -slope[k] : slope[k];
        end
        for (int k = LOWEST; k < 1; k++) begin
            threshold[k] = threshold[k + 32] - FOLD * scale;
            gain[k] = gain[k + 32];
        end
        for (int k = 65; k <= HIGHEST; k++) begin
            threshold[k] = threshold[k - 32] + FOLD * scale;
            gain[k] = gain[k - 32];
        end
        for (int i = 0; i < 3; i++)
            coarse_limit[i] = coarse_threshold[i] * scale;
        for (int i = 0; i < 2; i++)
            range_limit[i] = range_threshold[i] * scale;
        table_scale = scale;
    endtask

    function automatic int nearest_crossing(input int m, input real level);
        int found = m + LOWEST;
        for (int k = m + LOWEST + 16; k <= HIGHEST; k += 16)
            if ((level - threshold[k]) ** 2 < (level - threshold[found]) ** 2)
                found = k;
        return found;
    endfunction

    // fine signal positive below its lowest crossing, one sign change a crossing
    function automatic logic fine_sign(input int m, input real level);
        logic sign = 1'b1;
        for (int k = m + LOWEST; k <= HIGHEST; k += 16)
            if (level >= threshold[k])
                sign = !sign;
        return sign;
    endfunction

    // step residue of two equal poles of joint -3 dB time constant constant_ns
    function automatic real residue(input real constant_ns, input real elapsed_ns);
        real pole_ns = 0.6436 * constant_ns;
        if (constant_ns <= 0.0)
            return 0.0;
        return (1.0 + elapsed_ns / pole_ns) * $exp(-elapsed_ns / pole_ns);
    endfunction

    // decision time, or -1 for none at zero overdrive
    function automatic real decision_ns(input real overdrive);
        real tau_ps = (decision_ps - decision_large_ps) / $ln(100.0);
        real time_ps;
        if (overdrive <= 0.0)
            return -1.0;
        time_ps = decision_ps + tau_ps * $ln(0.002 / overdrive);
        return (time_ps > decision_large_ps ? time_ps : decision_large_ps) * 1.0e-3;
    endfunction

    function automatic real noise(input int k);
        real draw = $dist_normal(seed, 0, 1000000) * 1.0e-6;
        return draw * comparator_noise_uv * 1.0e-6 / gain[k];
    endfunction

    // comparators
    logic [20:0] latched = '0;
    logic [20:0] decision;
    real         delay_ns[21];
    event        evaluated;

    wire [15:0] fine = latched[15:0];
    wire [2:0]  coarse = latched[18:16];
    wire [1:0]  range = latched[20:19];

    always @(negedge gated_clk) begin : evaluate
        real elapsed;
        real slowest;
        real settled;
        real level;
        real limit;
        int  k;

        elapsed = $realtime - hold_ns;
        slowest = 0.0;
        if ((refp - refn) / REFERENCE != table_scale)
            build_thresholds((refp - refn) / REFERENCE);

        for (int m = 0; m < 16; m++) begin
            settled = residue(settle_tau_ns[m], elapsed);
            slowest = settled > slowest ? settled : slowest;
            level = held + (held_before - held) * settled;
            k = nearest_crossing(m, level);
            level = level + noise(k);
            decision[m] = fine_sign(m, level);
            delay_ns[m] = decision_ns(gain[k] * (level > threshold[k] ? level - threshold[k] : threshold[k] - level));
        end

        for (int i = 0; i < 5; i++) begin
            k = i < 3 ? 16 * (i + 1) : 64 * (i - 3);
            limit = i < 3 ? coarse_limit[i] : range_limit[i - 3];
            level = held + (held_before - held) * slowest + noise(k);
            decision[16 + i] = level >= limit;
            delay_ns[16 + i] = decision_ns(gain[k] * (level > limit ? level - limit : limit - level));
        end

        if ($realtime < release_ns + wake_ns)
            for (int b = 0; b < 21; b++) begin
                decision[b] = 1'b0;
                delay_ns[b] = decision_ps * 1.0e-3;
            end
        -> evaluated;
    end

    // A decision later than the next rising edge is lost, and the latch keeps
    // the previous one.
    for (genvar b = 0; b < 21; b++) begin : latch
        always @(evaluated)
            if (delay_ns[b] >= 0.0) begin
                fork
                    #(delay_ns[b]) latched[b] = decision[b];
                    @(posedge gated_clk);
                join_any
                disable fork;
            end
    end

    // The macro starts asleep, so the encoder is cleared by a pulse just after
    // time 0, where an edge cannot be lost to the start of its processes.
    logic power_on = 1'b0;
    logic running = 1'b0;

    initial begin
        #0.001 power_on = 1'b1;
        #0.001 power_on = 1'b0;
        running = 1'b1;
    end

    encoder logic_block (
        .clk    (gated_clk),
        .pd     (power_on | (running & pd)),
        .fine   (fine),
        .coarse (coarse),
        .range  (range),
        .dout   (dout),
        .ovr    (ovr)
    );

endmodule
