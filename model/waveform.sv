`timescale 1ns/1ps

module waveform #(
    parameter string PLUSARG = "niata_fold_waveform",
    parameter int    STEP_PS = 10
) (
    output real  vinp,
    output real  vinn,
    output logic clk,
    output logic pd
);

    import niata_fold_text::*;

    localparam real STEP_NS = STEP_PS * 1.0e-3;

    string path;
    real   period_ns;
    real   first_edge_ns;
    real   end_ns;
    int    count;
    real   time_ns[];
    real   positive[];
    real   negative[];
    logic  asleep[];
    bit    ready = 1'b0;

    task automatic fail(input int number, input string message);
        $fatal(1, "%s:%0d: %s", path, number, message);
    endtask

    // header line before the columns
    task automatic read_header(input int number, input string line,
                               inout bit has_period, inout bit has_first_edge, inout bit has_count);
        string key;
        real   value;
        key = word(line, 0);
        if (word_count(line) != 2 || !is_number(word(line, 1)))
            fail(number, $sformatf("unreadable header line '%s'", key));
        value = to_real(word(line, 1));
        if (key == "period_ns") begin
            if (has_period)
                fail(number, "period_ns given twice");
            if (value <= 0.0)
                fail(number, "period_ns must be positive");
            period_ns = value;
            has_period = 1'b1;
        end else if (key == "first_edge_ns") begin
            if (has_first_edge)
                fail(number, "first_edge_ns given twice");
            if (value < 0.0)
                fail(number, "first_edge_ns must not be negative");
            first_edge_ns = value;
            has_first_edge = 1'b1;
        end else if (key == "count") begin
            if (has_count)
                fail(number, "count given twice");
            if (!is_index(word(line, 1)) || to_index(word(line, 1)) < 1)
                fail(number, "count must be a whole number of rows");
            count = to_index(word(line, 1));
            has_count = 1'b1;
        end else begin
            fail(number, $sformatf("unknown header key '%s'", key));
        end
    endtask

    // one point of the waveform, the words checked one by one only when the
    // quick read fails
    task automatic read_row(input int number, input string line, input int row);
        real   moment;
        real   plus;
        real   minus;
        real   sleep;
        string rest;
        if (word_count(line) != 4)
            fail(number, $sformatf("%0d values where 4 columns are named", word_count(line)));
        if ($sscanf(line, "%f %f %f %f %s", moment, plus, minus, sleep, rest) != 4) begin
            for (int column = 0; column < 4; column++)
                if (!is_number(word(line, column)))
                    fail(number, $sformatf("'%s' is not a number", word(line, column)));
            fail(number, "unreadable row");
        end
        if (row >= count)
            fail(number, $sformatf("more rows than the count of %0d", count));
        if (row == 0 && moment != 0.0)
            fail(number, "the first time must be 0");
        if (row > 0 && moment <= time_ns[row - 1])
            fail(number, "times do not rise");
        if (sleep != 0.0 && sleep != 1.0)
            fail(number, "pd must be 0 or 1");
        time_ns[row]  = moment;
        positive[row] = plus;
        negative[row] = minus;
        asleep[row]   = sleep != 0.0;
    endtask

    task automatic load;
        int    file;
        string line;
        int    number = 0;
        int    rows = 0;
        bit    has_period = 1'b0;
        bit    has_first_edge = 1'b0;
        bit    has_count = 1'b0;
        bit    in_rows = 1'b0;
        bit    ended = 1'b0;

        if (!$value$plusargs({PLUSARG, "=%s"}, path))
            $fatal(1, "no waveform file given (+%s=PATH)", PLUSARG);
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: no such file", path);

        while ($fgets(line, file) > 0) begin
            number++;
            if (ended) begin
                if (!is_blank_line(line))
                    fail(number, "text after the end line");
            end else if (number == 1) begin
                if (word_count(line) != 2 || word(line, 0) != "niata-fold" || word(line, 1) != "waveform")
                    fail(number, "not a waveform file");
            end else if (word_count(line) == 1 && word(line, 0) == "end") begin
                if (!in_rows)
                    fail(number, "end before the columns line");
                if (rows < count)
                    fail(number, $sformatf("truncated, %0d rows where the count is %0d", rows, count));
                ended = 1'b1;
            end else if (in_rows) begin
                read_row(number, line, rows);
                rows++;
            end else if (word(line, 0) == "columns") begin
                if (word_count(line) != 5 || word(line, 1) != "time_ns" || word(line, 2) != "vinp"
                        || word(line, 3) != "vinn" || word(line, 4) != "pd")
                    fail(number, "the columns must be time_ns vinp vinn pd");
                if (!has_period || !has_first_edge || !has_count)
                    fail(number, "period_ns, first_edge_ns and count must come before the columns");
                time_ns  = new[count];
                positive = new[count];
                negative = new[count];
                asleep   = new[count];
                in_rows = 1'b1;
            end else begin
                read_header(number, line, has_period, has_first_edge, has_count);
            end
        end
        $fclose(file);
        if (!ended)
            fail(number + 1, "truncated, no end line");
        end_ns = time_ns[count - 1];
    endtask

    // last row at or before t
    function automatic int segment(input real t);
        int low = 0;
        int high = count - 1;
        if (t >= time_ns[high])
            return high;
        while (high - low > 1) begin
            int middle = (low + high) / 2;
            if (time_ns[middle] <= t)
                low = middle;
            else
                high = middle;
        end
        return low;
    endfunction

    function automatic real interpolate(input int row, input real t, input real early, input real late);
        if (row + 1 >= count)
            return early;
        return early + (late - early) * (t - time_ns[row]) / (time_ns[row + 1] - time_ns[row]);
    endfunction

    function automatic real positive_at(input real t);
        int row = segment(t);
        return interpolate(row, t, positive[row], positive[row + 1 < count ? row + 1 : row]);
    endfunction

    function automatic real negative_at(input real t);
        int row = segment(t);
        return interpolate(row, t, negative[row], negative[row + 1 < count ? row + 1 : row]);
    endfunction

    function automatic real differential_at(input real t);
        return positive_at(t) - negative_at(t);
    endfunction

    // inputs on a fixed step and at every row, once for a flat segment
    initial begin
        int  row;
        int  now_ps;
        int  row_ps;
        int  grid_ps;
        int  steps;
        real start_ns;
        real positive_rate;
        real negative_rate;
        real positive_step;
        real negative_step;

        load();
        ready = 1'b1;
        for (row = 0; row + 1 < count; row++) begin
            start_ns = time_ns[row];
            positive_rate = (positive[row + 1] - positive[row]) / (time_ns[row + 1] - start_ns);
            negative_rate = (negative[row + 1] - negative[row]) / (time_ns[row + 1] - start_ns);
            row_ps = $rtoi(time_ns[row + 1] * 1000.0 + 0.5);
            now_ps = $rtoi($realtime * 1000.0 + 0.5);
            pd = asleep[row];
            vinp = positive[row] + positive_rate * ($realtime - start_ns);
            vinn = negative[row] + negative_rate * ($realtime - start_ns);
            grid_ps = (now_ps / STEP_PS + 1) * STEP_PS;
            if ((positive_rate != 0.0 || negative_rate != 0.0) && grid_ps < row_ps) begin
                steps = (row_ps - grid_ps - 1) / STEP_PS + 1;
                positive_step = positive_rate * STEP_NS;
                negative_step = negative_rate * STEP_NS;
                #((grid_ps - now_ps) * 1.0e-3);
                vinp = positive[row] + positive_rate * ($realtime - start_ns);
                vinn = negative[row] + negative_rate * ($realtime - start_ns);
                repeat (steps - 1) begin
                    #(STEP_NS);
                    vinp += positive_step;
                    vinn += negative_step;
                end
                now_ps = $rtoi($realtime * 1000.0 + 0.5);
            end
            if (row_ps > now_ps)
                #((row_ps - now_ps) * 1.0e-3);
        end
        vinp = positive[row];
        vinn = negative[row];
        pd = asleep[row];
    end

    // clock, low until the first edge
    initial begin
        clk = 1'b0;
        wait (ready);
        for (longint edge_count = 0; first_edge_ns + edge_count * period_ns < end_ns; edge_count++) begin
            #(first_edge_ns + edge_count * period_ns - $realtime);
            clk = 1'b1;
            #(first_edge_ns + (edge_count + 0.5) * period_ns - $realtime);
            clk = 1'b0;
        end
    end

endmodule
