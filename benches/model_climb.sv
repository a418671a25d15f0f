// ============================================================================
// model_climb.sv
// Calibration logic climbing on the model from every start code
// ============================================================================

`timescale 1ns / 1ps

module model_climb;

    // ------------------------------------------------------------ rows the best code must meet
    // The lowest-loss code is taken among the codes at which the model's
    // filter meets the specification's rejection and input-match rows,
    // because the loss alone keeps falling towards code 0.
    localparam real REJECTION_DB  = 30.0;
    localparam real MATCH_DB      = -7.0;
    localparam real STOP_BAND_HZ  = 50e6;
    localparam int  CLIMB_CYCLES  = 2000;
    localparam int  CODES         = 32;
    localparam int  RESET_CODE    = 16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [4:0] start_code = 5'd0;
    logic [4:0] code;
    logic       run, det_enable, sample_a, sample_b, cmp_clk, swap, busy, done, cmp_out;

    model_loop loop (.*);

    always #20 clk = ~clk;

    // ------------------------------------------------------------ one climb
    int final_code[CODES];
    int unfinished;

    task automatic climb(input int from, output int ended);
        int cycles;
        @(negedge clk);
        start_code = from[4:0];
        start      = 1'b1;
        @(negedge clk);
        start      = 1'b0;
        cycles     = 0;
        while (!(done && !busy) && cycles < CLIMB_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        ended = (done && !busy) ? int'(code) : -1;
        repeat (3) @(negedge clk);
    endtask

    // ------------------------------------------------------------ figures
    real rejection[CODES], match[CODES];
    real in_band[5] = '{-4e6, -2e6, 0.0, 2e6, 4e6};
    int  best, trimmed, c, ended, target, worst_miss;
    real gap, worst_gap, below, above, offset;
    string path, amplitudes;
    int  fd;

    initial begin
        if (!$value$plusargs("model=%s", path))
            $fatal(1, "model_climb: no +model=FILE");
        loop.model.load(path);
        loop.model.characterise();

        // notch sweep only, for the front-end block run
        if ($value$plusargs("amplitudes=%s", amplitudes)) begin
            fd = $fopen(amplitudes, "w");
            if (fd == 0)
                $fatal(1, "model_climb: cannot write %s", amplitudes);
            $fdisplay(fd, "code amplitude_v loss_db");
            for (c = 0; c < CODES; c++)
                $fdisplay(fd, "%0d %.6e %.6f", c, loop.model.amplitude[c], loop.model.loss_db[c]);
            $fclose(fd);
            $finish;
        end

        // The filter bench needs only the climb from the reset code.
        if ($test$plusargs("climb_only")) begin
            repeat (4) @(negedge clk);
            rst_n = 1'b1;
            climb(RESET_CODE, trimmed);
            if (trimmed < 0)
                $fatal(1, "model_climb: the climb from code %0d did not finish", RESET_CODE);
            $display("notch_code = %0d", loop.model.notch_code);
            $display("trimmed_code = %0d", trimmed);
            $display("trimmed_loss_db = %.4f", loop.model.loss_db[trimmed]);
            $finish;
        end

        // rejection at 350 and 450 MHz, and the worst in-band S11 at 396 to 404 MHz
        for (c = 0; c < CODES; c++) begin
            rejection[c] = 1e9;
            match[c]     = -1e9;
        end
        loop.model.sections(-STOP_BAND_HZ);
        for (c = 0; c < CODES; c++)
            rejection[c] = loop.model.loss_at(c, -STOP_BAND_HZ) - loop.model.loss_db[c];
        loop.model.sections(STOP_BAND_HZ);
        for (c = 0; c < CODES; c++) begin
            below = loop.model.loss_at(c, STOP_BAND_HZ) - loop.model.loss_db[c];
            if (below < rejection[c])
                rejection[c] = below;
        end
        foreach (in_band[i]) begin
            offset = in_band[i];
            loop.model.sections(offset);
            for (c = 0; c < CODES; c++) begin
                above = loop.model.s11_at(c, offset);
                if (above > match[c])
                    match[c] = above;
            end
        end

        best = -1;
        for (c = 0; c < CODES; c++)
            if (rejection[c] >= REJECTION_DB && match[c] <= MATCH_DB)
                if (best < 0 || loop.model.loss_db[c] < loop.model.loss_db[best])
                    best = c;
        if (best < 0)
            $fatal(1, "model_climb: no code meets the rejection and match rows");

        // the logic from every start code
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        unfinished = 0;
        worst_gap  = 0.0;
        worst_miss = 0;
        target     = loop.model.notch_code + int'(loop.calibration.TRIM_OFFSET);
        target     = target < 0 ? 0 : target > CODES - 1 ? CODES - 1 : target;
        for (c = 0; c < CODES; c++) begin
            climb(c, ended);
            final_code[c] = ended;
            if (ended < 0) begin
                unfinished++;
                $display("model_climb: the climb from code %0d did not finish", c);
            end else begin
                gap = loop.model.loss_db[ended] - loop.model.loss_db[best];
                if (gap > worst_gap)
                    worst_gap = gap;
                if ((ended > target ? ended - target : target - ended) > worst_miss)
                    worst_miss = ended > target ? ended - target : target - ended;
            end
        end
        climb(RESET_CODE, trimmed);

        $display("notch_code = %0d", loop.model.notch_code);
        $display("best_code = %0d", best);
        $display("trimmed_code = %0d", trimmed);
        $display("best_loss_db = %.4f", loop.model.loss_db[best]);
        if (trimmed >= 0) begin
            $display("trimmed_loss_db = %.4f", loop.model.loss_db[trimmed]);
            $display("trimmed_rejection_db = %.4f", rejection[trimmed]);
            $display("trimmed_s11_db = %.4f", match[trimmed]);
            $display("oob_iip3_50_dbm = %.4f", loop.model.oob_iip3_dbm(trimmed, 50e6));
            $display("oob_iip3_100_dbm = %.4f", loop.model.oob_iip3_dbm(trimmed, 100e6));
        end
        $display("trim_loss_gap_db = %.4f", worst_gap);
        $display("climb_code_error = %0d", worst_miss);
        $display("unfinished_climbs = %0d", unfinished);
        for (c = 0; c < CODES; c++)
            $display("code %0d: loss %.4f dB, rejection %.2f dB, s11 %.2f dB, amplitude %.3f mV, level %.4f V, climb ends on %0d",
                     c, loop.model.loss_db[c], rejection[c], match[c], 1e3 * loop.model.amplitude[c],
                     loop.model.level[c], final_code[c]);
        if (unfinished > 0 || trimmed < 0)
            $fatal(1, "model_climb: %0d climbs did not finish", unfinished + (trimmed < 0));
        $finish;
    end


endmodule
