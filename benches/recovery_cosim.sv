// ============================================================================
// recovery_cosim.sv
// One climb of ankaline_cal for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps the ports in this order: inputs first, then outputs, one bit each.
module recovery_cosim (
    input  logic clk,
    input  logic cmp_out,
    output logic code4,
    output logic code3,
    output logic code2,
    output logic code1,
    output logic code0,
    output logic run,
    output logic det_enable,
    output logic sample_a,
    output logic sample_b,
    output logic cmp_clk,
    output logic swap,
    output logic busy,
    output logic done
);

    // ------------------------------------------------------------ schedule
    // Both edges of clk are counted, 20 ns apart. A falling edge sees the
    // count before it, which is odd, so START_EDGE must be odd. The deck
    // writes the start code to START_FILE in its run folder before the run.
    localparam int RESET_EDGES = 4;
    localparam int START_EDGE  = 9;
    localparam     START_FILE  = "start_code.txt";

    int         edge_count;
    logic       rst_n;
    logic       start;
    logic [4:0] start_code;
    int         from_file;
    int         file;
    int         found;

    ankaline_cal calibration (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .start_code  (start_code),
        .cmp_out     (cmp_out),
        .code        ({code4, code3, code2, code1, code0}),
        .run         (run),
        .det_enable  (det_enable),
        .sample_a    (sample_a),
        .sample_b    (sample_b),
        .cmp_clk     (cmp_clk),
        .swap        (swap),
        .busy        (busy),
        .done        (done)
    );

    // ------------------------------------------------------------ reset
    initial begin
        edge_count = 0;
        rst_n      = 1'b0;
        start      = 1'b0;
        start_code = 5'd0;
    end

    always @(clk) begin
        edge_count <= edge_count + 1;
        if (edge_count == RESET_EDGES)
            rst_n <= 1'b1;
    end

    // ------------------------------------------------------------ climb
    always @(negedge clk) begin
        if (edge_count == START_EDGE) begin
            file = $fopen(START_FILE, "r");
            if (file == 0)
                $fatal(1, "recovery_cosim: no %s in the run folder", START_FILE);
            found = $fscanf(file, "%d", from_file);
            $fclose(file);
            if (found != 1 || from_file < 0 || from_file > 31)
                $fatal(1, "recovery_cosim: %s does not hold one code from 0 to 31", START_FILE);
            start_code <= from_file[4:0];
            start      <= 1'b1;
        end else if (start) begin
            start <= 1'b0;
        end
    end

endmodule
