// ============================================================================
// logic_climb.sv
// Self-checking climbs of ankaline_cal on the model
// ============================================================================

`timescale 1ns / 1ps

module logic_climb;

    // ------------------------------------------------------------ limits
    // A climb may take 64 decisions of 8 cycles after its wake, well short
    // of the 80 at which the logic gives up.
    localparam int  CORNERS      = 4;
    localparam int  DECISIONS    = 64;
    localparam int  CYCLES_EACH  = 8;
    localparam int  OFFSETS      = 3;
    localparam int  CODES        = 32;
    localparam int  TOP_CODE     = 31;
    localparam int  RESET_CODE   = 16;
    localparam real TRIM_LOSS_DB = 0.5;
    localparam real OFFSET_V     = 3e-3;
    localparam int  CLIP_CODES   = 4;
    localparam int  SETTLE_EDGES = 3;
    localparam int  RESET_AFTER  = 20;
    localparam int  RESET_EDGES  = 4;
    localparam int  RESET_START  = 0;

    // The mirrored variant reverses the clipped levels and the losses end to
    // end. Its notch then lies above the reset code, so a clipped start that
    // heads down must reverse at code 0.
    localparam int PLAIN = 0, CLIPPED = 1, MIRRORED = 2, VARIANTS = 3;

    string corner_names[CORNERS]   = '{"tt", "ss_hot", "ss_cold", "ff_cold"};
    string variant_names[VARIANTS] = '{"plain", "clipped", "mirrored"};
    real   offsets[OFFSETS]        = '{0.0, OFFSET_V, -OFFSET_V};

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [4:0] start_code = 5'd0;
    logic [4:0] code;
    logic       run, det_enable, sample_a, sample_b, cmp_clk, swap, busy, done, cmp_out;

    model_loop loop (.*);

    always #20 clk = ~clk;

    // ------------------------------------------------------------ failures
    int    failures = 0;
    string context_name;

    task automatic fail(input string what);
        failures++;
        $display("logic_climb: FAIL %s: %s", context_name, what);
    endtask

    // ------------------------------------------------------------ watch
    // A tie is a pair of firings that read the same, direct and swapped.
    // The held code is the one on the bank while sample_a is high.
    int   ties;
    logic direct_reading;
    logic firing_swapped;
    logic held_top, held_bottom;

    always @(posedge cmp_clk) begin
        firing_swapped = swap;
        #1;
        if (!firing_swapped)
            direct_reading = cmp_out;
        else if (cmp_out === direct_reading)
            ties++;
    end

    always @(posedge clk)
        if (busy && sample_a && det_enable) begin
            if (code == 5'(TOP_CODE))
                held_top = 1'b1;
            if (code == 5'd0)
                held_bottom = 1'b1;
        end

    int climb_limit;

    // ------------------------------------------------------------ variant under test
    real loss[CODES];
    real nominal_level[CODES], clipped_level[CODES];
    real table_copy[64];
    int  notch, target, trim_offset;

    function automatic int clamp_code(input int value);
        return value < 0 ? 0 : value > TOP_CODE ? TOP_CODE : value;
    endfunction

    // The model moves level_now only when the code changes, so it is set
    // here to avoid a first sample of the old levels on an unchanged code.
    task automatic apply_variant(input int variant);
        int c;

        for (c = 0; c < CODES; c++) begin
            case (variant)
                PLAIN:    loop.model.level[c] = nominal_level[c];
                CLIPPED:  loop.model.level[c] = clipped_level[c];
                default:  loop.model.level[c] = clipped_level[TOP_CODE - c];
            endcase
            loss[c] = variant == MIRRORED ? loop.model.loss_db[TOP_CODE - c] : loop.model.loss_db[c];
        end
        notch  = variant == MIRRORED ? TOP_CODE - loop.model.notch_code : loop.model.notch_code;
        target = clamp_code(notch + trim_offset);
        loop.model.level_now = loop.model.level[code];
    endtask

    // The detector table is clipped at the level of the lower of the two
    // codes CLIP_CODES from the notch, so every code beyond them ties.
    task automatic clip_table();
        int  i, c;
        real ceiling, low, high;

        low     = nominal_level[clamp_code(loop.model.notch_code - CLIP_CODES)];
        high    = nominal_level[clamp_code(loop.model.notch_code + CLIP_CODES)];
        ceiling = low < high ? low : high;

        for (i = 0; i < loop.model.table_size; i++) begin
            table_copy[i] = loop.model.table_level[i];
            if (loop.model.table_level[i] > ceiling)
                loop.model.table_level[i] = ceiling;
        end
        for (c = 0; c < CODES; c++)
            clipped_level[c] = loop.model.detector(loop.model.amplitude[c]);
        for (i = 0; i < loop.model.table_size; i++)
            loop.model.table_level[i] = table_copy[i];
    endtask

    // ------------------------------------------------------------ one climb
    int  climb_cycles, climb_ties, ended;
    real climb_loss;

    task automatic climb(input int from);
        int cycles;

        ties         = 0;
        held_top     = 1'b0;
        held_bottom  = 1'b0;
        ended        = -1;
        climb_cycles = 0;
        climb_ties   = 0;
        climb_loss   = 0.0;

        @(negedge clk);
        start_code = from[4:0];
        start      = 1'b1;
        @(negedge clk);
        start      = 1'b0;
        if (busy !== 1'b1 || done !== 1'b0) begin
            fail("did not start");
            return;
        end

        cycles = 1;
        while (!(done === 1'b1 && busy === 1'b0) && cycles < climb_limit) begin
            @(negedge clk);
            cycles++;
        end
        climb_cycles = cycles;
        climb_ties   = ties;

        if (done !== 1'b1 || busy !== 1'b0) begin
            fail($sformatf("no end within %0d cycles, code %0d", climb_limit, code));
            recover();
            return;
        end

        ended = int'(code);
        repeat (SETTLE_EDGES) @(negedge clk);
        if (run !== 1'b1)
            fail("run low after the end");
        if (det_enable !== 1'b0)
            fail("det_enable high after the end");
        if (busy !== 1'b0 || done !== 1'b1)
            fail("busy or done wrong after the end");
        if (code !== 5'(ended))
            fail($sformatf("code moved from %0d to %0d after the end", ended, code));

        climb_loss = loss[ended] - loss[target];
        if (climb_loss > TRIM_LOSS_DB)
            fail($sformatf("ends on %0d, trim loss %.3f dB against %0d", ended, climb_loss,
                           target));
    endtask

    task automatic recover();
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------ reset in mid-climb
    task automatic check_reset_values(input string when);
        if (code !== 5'(RESET_CODE) || run !== 1'b1 || det_enable !== 1'b0 || sample_a !== 1'b0
            || sample_b !== 1'b0 || cmp_clk !== 1'b0 || swap !== 1'b0 || busy !== 1'b0
            || done !== 1'b0)
            fail($sformatf("%s: code %0d run %b det_enable %b sample %b%b cmp_clk %b swap %b busy %b done %b",
                           when, code, run, det_enable, sample_a, sample_b, cmp_clk, swap, busy,
                           done));
    endtask

    // Reset is asserted once while both samplers track and once in the
    // swapped firing, so that every output but done is away from its reset
    // value at one of them. It is asserted a quarter period after a falling
    // edge, clear of both clock edges.
    task automatic reset_mid_climb(input bit firing, input int again);
        int cycles;

        context_name = firing ? "reset in the swapped firing" : "reset while tracking";

        @(negedge clk);
        start_code = 5'(RESET_START);
        start      = 1'b1;
        @(negedge clk);
        start      = 1'b0;
        repeat (RESET_AFTER) @(negedge clk);

        cycles = 0;
        while (!(firing ? cmp_clk && swap : sample_a && sample_b) && cycles < climb_limit) begin
            @(negedge clk);
            cycles++;
        end
        if (busy !== 1'b1 || !(firing ? cmp_clk && swap : sample_a && sample_b))
            fail("the climb was not in the wanted step when reset was asserted");

        #10 rst_n = 1'b0;
        #1 check_reset_values("at assertion");
        repeat (RESET_EDGES) begin
            @(posedge clk);
            #1 check_reset_values("in reset");
        end
        @(negedge clk);
        rst_n = 1'b1;
        #1 check_reset_values("at release");

        context_name = $sformatf("climb after reset, start %0d", again);
        climb(again);
    endtask

    // ------------------------------------------------------------ run
    string folder, path;
    int    fd, corner, variant, offset_index, from, climbs;
    int    most_cycles, corner_ties, corner_climbs, reversals_top, reversals_bottom;
    int    climbs_with_ties, end_code_ties;
    real   worst_loss;

    initial begin
        if (!$value$plusargs("cases=%s", folder))
            $fatal(1, "logic_climb: no +cases=FOLDER");
        trim_offset = int'(loop.calibration.TRIM_OFFSET);
        climb_limit = loop.calibration.WAKE_CYCLES + DECISIONS * CYCLES_EACH;

        repeat (4) @(negedge clk);
        rst_n = 1'b1;

        climbs           = 0;
        most_cycles      = 0;
        worst_loss       = 0.0;
        reversals_top    = 0;
        reversals_bottom = 0;
        climbs_with_ties = 0;

        for (corner = 0; corner < CORNERS; corner++) begin
            path = {folder, "/model_", corner_names[corner], ".params"};
            fd = $fopen(path, "r");
            if (fd == 0)
                $fatal(1, "logic_climb: cannot open %s", path);
            $fclose(fd);

            loop.model.load(path);
            loop.model.characterise();
            for (int c = 0; c < CODES; c++)
                nominal_level[c] = loop.model.level[c];
            clip_table();

            corner_climbs    = 0;
            corner_ties      = 0;
            end_code_ties = 0;
            for (variant = 0; variant < VARIANTS; variant++) begin
                apply_variant(variant);
                for (offset_index = 0; offset_index < OFFSETS; offset_index++) begin
                    loop.model.comparator_offset = offsets[offset_index];
                    for (from = 0; from < CODES; from++) begin
                        context_name = $sformatf("%s %s, offset %+.1f mV, start %0d",
                                                 corner_names[corner], variant_names[variant],
                                                 1e3 * offsets[offset_index], from);
                        climb(from);
                        corner_climbs++;
                        corner_ties += climb_ties;
                        if (climb_ties > 0)
                            climbs_with_ties++;
                        if (climb_cycles > most_cycles)
                            most_cycles = climb_cycles;
                        if (climb_loss > worst_loss)
                            worst_loss = climb_loss;

                        // stepped on to an end code and came back from it
                        if (ended >= 0 && held_top && from != TOP_CODE && ended != TOP_CODE)
                            reversals_top++;
                        if (ended >= 0 && held_bottom && from != 0 && ended != 0)
                            reversals_bottom++;

                        if (variant != PLAIN && (from == 0 || from == TOP_CODE)) begin
                            if (climb_ties == 0)
                                fail("met no tie from an end code");
                            else
                                end_code_ties++;
                        end
                    end
                end
            end
            climbs += corner_climbs;
            $display("logic_climb: %s, notch %0d, %0d climbs, %0d ties, %0d end-code climbs through ties",
                     corner_names[corner], loop.model.notch_code, corner_climbs, corner_ties, end_code_ties);

            if (corner == 0) begin
                apply_variant(PLAIN);
                loop.model.comparator_offset = 0.0;
                reset_mid_climb(1'b0, 27);
                reset_mid_climb(1'b1, 5);
                climbs += 2;
            end
        end

        context_name = "whole run";
        if (reversals_top == 0)
            fail("no climb reversed at code 31");
        if (reversals_bottom == 0)
            fail("no climb reversed at code 0");

        $display("logic_climb: %0d climbs, %0d with ties, reversals at 31 and 0: %0d and %0d",
                 climbs, climbs_with_ties, reversals_top, reversals_bottom);
        $display("logic_climb: worst trim loss %.3f dB, longest climb %0d cycles, trim offset %0d",
                 worst_loss, most_cycles, trim_offset);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
