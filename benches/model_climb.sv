// ============================================================================
// model_climb.sv
// Calibration logic climbing on the model from every start code
// ============================================================================

`timescale 1ns / 1ps

module model_climb;

    // ------------------------------------------------------------ code table
    // S21 on a 2 MHz grid around f0, the filter bench's tone spacing, gives
    // each code's -3 dB band; an edge beyond the grid leaves the band at
    // twice the grid's reach, which no bandwidth row allows. S11 is read
    // over the in-band part of the grid.
    localparam real STOP_BAND_HZ  = 50e6;
    localparam real GRID_STEP_HZ  = 2e6;
    localparam int  GRID_HALF     = 8;
    localparam int  GRID          = 2 * GRID_HALF + 1;
    localparam real IN_BAND_HZ    = 4e6;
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
    real s21_db[CODES][GRID];
    real rejection_low[CODES], rejection_high[CODES], match[CODES];
    real bandwidth_hz[CODES], centre_hz[CODES];
    int  trimmed, c, g, ended, unfinished_climbs;
    real offset, loss, s11;
    string path, amplitudes, table_path;
    int  fd;

    // -3 dB points below the grid's peak, by straight lines in dB
    task automatic band_of(input int code_index);
        int  peak, low, high;
        real edge_low, edge_high, level;
        peak = 0;
        for (int i = 1; i < GRID; i++)
            if (s21_db[code_index][i] > s21_db[code_index][peak])
                peak = i;
        level = s21_db[code_index][peak] - 3.0;
        edge_low  = -(GRID_HALF + 1) * GRID_STEP_HZ * 2.0;
        edge_high = (GRID_HALF + 1) * GRID_STEP_HZ * 2.0;
        for (low = peak; low > 0 && s21_db[code_index][low - 1] >= level; low--)
            ;
        if (low > 0)
            edge_low = (low - GRID_HALF - (s21_db[code_index][low] - level)
                        / (s21_db[code_index][low] - s21_db[code_index][low - 1])) * GRID_STEP_HZ;
        for (high = peak; high < GRID - 1 && s21_db[code_index][high + 1] >= level; high++)
            ;
        if (high < GRID - 1)
            edge_high = (high - GRID_HALF + (s21_db[code_index][high] - level)
                         / (s21_db[code_index][high] - s21_db[code_index][high + 1])) * GRID_STEP_HZ;
        bandwidth_hz[code_index] = edge_high - edge_low;
        centre_hz[code_index]    = loop.model.f0 + (edge_high + edge_low) / 2.0;
    endtask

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
            $display("wake_error_mv = %.4f", 1e3 * loop.model.worst_wake_error);
            $finish;
        end

        // every code on the grid, then at 350 and 450 MHz
        for (c = 0; c < CODES; c++)
            match[c] = -1e9;
        for (g = 0; g < GRID; g++) begin
            offset = (g - GRID_HALF) * GRID_STEP_HZ;
            loop.model.sections(offset);
            for (c = 0; c < CODES; c++) begin
                loop.model.response_at(c, offset, loss, s11);
                s21_db[c][g] = -loss;
                if (offset >= -IN_BAND_HZ && offset <= IN_BAND_HZ && s11 > match[c])
                    match[c] = s11;
            end
        end
        loop.model.sections(-STOP_BAND_HZ);
        for (c = 0; c < CODES; c++)
            rejection_low[c] = loop.model.loss_at(c, -STOP_BAND_HZ) - loop.model.loss_db[c];
        loop.model.sections(STOP_BAND_HZ);
        for (c = 0; c < CODES; c++)
            rejection_high[c] = loop.model.loss_at(c, STOP_BAND_HZ) - loop.model.loss_db[c];
        for (c = 0; c < CODES; c++)
            band_of(c);

        // the logic from every start code, then from the reset code
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        unfinished_climbs = 0;
        for (c = 0; c < CODES; c++) begin
            climb(c, ended);
            final_code[c] = ended;
            if (ended < 0) begin
                unfinished_climbs++;
                $display("model_climb: the climb from code %0d did not finish", c);
            end
        end
        climb(RESET_CODE, trimmed);

        if (!$value$plusargs("table=%s", table_path))
            table_path = "code_table.txt";
        fd = $fopen(table_path, "w");
        if (fd == 0)
            $fatal(1, "model_climb: cannot write %s", table_path);
        $fdisplay(fd, "code loss_db rejection_350_db rejection_450_db s11_db bandwidth_mhz centre_mhz notch_mv level_v climb_end");
        for (c = 0; c < CODES; c++)
            $fdisplay(fd, "%0d %.4f %.3f %.3f %.3f %.4f %.4f %.4f %.5f %0d", c, loop.model.loss_db[c],
                      rejection_low[c], rejection_high[c], match[c], 1e-6 * bandwidth_hz[c],
                      1e-6 * centre_hz[c], 1e3 * loop.model.amplitude[c], loop.model.level[c],
                      final_code[c]);
        $fclose(fd);

        $display("notch_code = %0d", loop.model.notch_code);
        $display("trim_offset = %0d", int'(loop.calibration.TRIM_OFFSET));
        $display("trimmed_code = %0d", trimmed);
        if (trimmed >= 0) begin
            $display("trimmed_loss_db = %.4f", loop.model.loss_db[trimmed]);
            $display("oob_iip3_50_dbm = %.4f", loop.model.oob_iip3_dbm(trimmed, 50e6));
            $display("oob_iip3_100_dbm = %.4f", loop.model.oob_iip3_dbm(trimmed, 100e6));
        end
        $display("wake_error_mv = %.4f", 1e3 * loop.model.worst_wake_error);
        $display("unfinished_climbs = %0d", unfinished_climbs);
        if (unfinished_climbs > 0 || trimmed < 0)
            $fatal(1, "model_climb: %0d climbs did not finish", unfinished_climbs + (trimmed < 0));
        $finish;
    end

endmodule
