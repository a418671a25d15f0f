// ============================================================================
// logic_reset.sv
// Unknown outputs of ankaline_cal through reset
// ============================================================================

`timescale 1ns / 1ps

module logic_reset;

    // ------------------------------------------------------------ schedule
    // Reset is asserted before the first rising edge and released on a
    // falling edge, half a period clear of the rising edges.
    localparam real PERIOD_NS    = 40.0;
    localparam int  RESET_CYCLES = 8;
    localparam int  AFTER_CYCLES = 64;
    localparam int  OUTPUT_BITS  = 14;
    localparam int  SEED         = 7;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic [4:0] start_code;
    logic       cmp_out;

    logic [4:0] code;
    logic       run;
    logic       det_enable;
    logic       sample_a;
    logic       sample_b;
    logic       cmp_clk;
    logic       swap;
    logic       busy;
    logic       done;

    ankaline_cal dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .start_code (start_code),
        .cmp_out    (cmp_out),
        .code       (code),
        .run        (run),
        .det_enable (det_enable),
        .sample_a   (sample_a),
        .sample_b   (sample_b),
        .cmp_clk    (cmp_clk),
        .swap       (swap),
        .busy       (busy),
        .done       (done)
    );

    // ------------------------------------------------------------ clock
    initial begin
        clk = 1'b0;
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    // ------------------------------------------------------------ inputs
    // Until release, start and start_code alternate between unknown and
    // random values on every quarter period, and cmp_out toggles.
    int   seed;
    logic released;

    initial begin
        seed       = SEED;
        released   = 1'b0;
        rst_n      = 1'bx;
        start      = 1'bx;
        start_code = 5'bx;
        cmp_out    = 1'bx;

        #(PERIOD_NS / 8) rst_n = 1'b0;

        repeat (RESET_CYCLES * 4 - 1) begin
            #(PERIOD_NS / 4);
            start      = $random(seed) % 2 ? 1'bx : 1'($random(seed));
            start_code = $random(seed) % 2 ? 5'bx : 5'($random(seed));
            cmp_out    = cmp_out === 1'b1 ? 1'b0 : 1'b1;
        end

        @(negedge clk);
        start    = 1'b0;
        rst_n    = 1'b1;
        released = 1'b1;
    end

    // After release cmp_out stays unknown, as the comparator is never fired.
    always @(posedge released)
        cmp_out = 1'bx;

    // ------------------------------------------------------------ count
    int   edges_in_reset;
    int   edges_after;
    int   unknowns;
    logic [OUTPUT_BITS-1:0] outputs;

    assign outputs = {code, run, det_enable, sample_a, sample_b, cmp_clk, swap, busy, done};

    initial begin
        edges_in_reset = 0;
        edges_after    = 0;
        unknowns       = 0;
    end

    always @(posedge clk) begin
        if (rst_n === 1'b0 || released) begin
            #1;
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if ($isunknown(outputs[bit_index]))
                    unknowns++;
            if (released)
                edges_after++;
            else
                edges_in_reset++;

            if (edges_after == AFTER_CYCLES) begin
                if (edges_in_reset != RESET_CYCLES)
                    $fatal(1, "logic_reset: %0d edges in reset, expected %0d",
                           edges_in_reset, RESET_CYCLES);
                $display("reset_unknowns = %0d", unknowns);
                $finish;
            end
        end
    end

endmodule
