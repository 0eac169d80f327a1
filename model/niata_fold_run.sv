`timescale 1ns/1ps

module niata_fold_run;

    real        vinp;
    real        vinn;
    logic       clk;
    logic       pd;
    logic [5:0] dout;
    logic       ovr;
    real        refp = 1.6;
    real        refn = 0.8;

    waveform stimulus (
        .vinp (vinp),
        .vinn (vinn),
        .clk  (clk),
        .pd   (pd)
    );

    niata_fold converter (
        .vinp (vinp),
        .vinn (vinn),
        .refp (refp),
        .refn (refn),
        .vdda (1.8),
        .vssa (0.0),
        .vddd (1.8),
        .vssd (0.0),
        .clk  (clk),
        .pd   (pd),
        .dout (dout),
        .ovr  (ovr)
    );

    // reference, 1.6 V and 0.8 V unless given
    initial begin
        if ($value$plusargs("niata_fold_refp=%f", refp) | $value$plusargs("niata_fold_refn=%f", refn))
            $display("niata_fold_run: reference %0.4f V to %0.4f V", refn, refp);
        if (refp <= refn)
            $fatal(1, "the reference must rise from refn to refp (%0.4f V to %0.4f V)", refn, refp);
    end

    // codes, read 0.6 periods after the second rising edge that follows
    initial begin
        string path;
        int    file;
        int    count;
        real   edge_ns;

        if (!$value$plusargs("niata_fold_codes=%s", path))
            $fatal(1, "no codes file given (+niata_fold_codes=PATH)");
        wait (stimulus.ready);

        count = 0;
        while (stimulus.first_edge_ns + (count + 2.6) * stimulus.period_ns <= stimulus.end_ns + 1.0e-6)
            count++;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "%s: cannot be written", path);
        $fwrite(file, "niata-fold codes\ncount %0d\ncolumns index t_sample vd code ovr\n", count);

        for (int index = 0; index < count; index++) begin
            edge_ns = stimulus.first_edge_ns + index * stimulus.period_ns;
            #(edge_ns + 2.6 * stimulus.period_ns - $realtime);
            if ($isunknown(dout) || $isunknown(ovr))
                $fatal(1, "sample %0d: the code is unknown", index);
            $fwrite(file, "%0d %.9g %.9g %0d %0d\n", index, edge_ns * 1.0e-9,
                    stimulus.differential_at(edge_ns), dout, ovr);
        end
        $fwrite(file, "end\n");
        $fclose(file);
        $display("codes = %0d", count);

        #(stimulus.end_ns - $realtime);
        $finish(0);
    end

endmodule
