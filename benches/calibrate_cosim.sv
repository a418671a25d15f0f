// ============================================================================
// calibrate_cosim.sv
// Code sweep and two climbs around ankaline_cal for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps the ports in this order: inputs first, then outputs, one bit each.
module calibrate_cosim (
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
    output logic done,
    output logic finished
);

    // ------------------------------------------------------------ schedule
    // Everything moves on an edge of clk, 20 ns apart, because d_cosim cannot
    // take back an output raised by a delay of its own once the analog step
    // before it is rejected. The deck stops after the sweep and writes the
    // two start codes to START_FILE in its run folder. Each climb starts as
    // on a chip at power-up, after det_enable has been low for IDLE_EDGES.
    localparam int RESET_EDGES = 4;
    localparam int SWEEP_EDGE  = 10;
    localparam int SWEEP_END   = SWEEP_EDGE + 33;
    localparam int IDLE_EDGES  = 50;
    localparam     START_FILE  = "start_codes.txt";

    int         edge_count;
    int         idle_edges;
    logic       rst_n;
    logic       start;
    logic [4:0] start_code;
    logic       sweeping;
    logic [4:0] sweep_code;
    logic [1:0] climbs_started;
    int         from_above;
    int         from_below;
    int         file;
    int         found;

    logic [4:0] cal_code;
    logic       cal_run;
    logic       cal_det_enable;
    logic       cal_sample_a;
    logic       cal_sample_b;
    logic       cal_cmp_clk;
    logic       cal_swap;

    ankaline_cal calibration (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .start_code  (start_code),
        .cmp_out     (cmp_out),
        .code        (cal_code),
        .run         (cal_run),
        .det_enable  (cal_det_enable),
        .sample_a    (cal_sample_a),
        .sample_b    (cal_sample_b),
        .cmp_clk     (cal_cmp_clk),
        .swap        (cal_swap),
        .busy        (busy),
        .done        (done)
    );

    // ------------------------------------------------------------ outputs
    // During the sweep the front end tracks and the filter switches stay open.
    assign {code4, code3, code2, code1, code0} = sweeping ? sweep_code : cal_code;
    assign run        = sweeping ? 1'b0 : cal_run;
    assign det_enable = sweeping ? 1'b1 : cal_det_enable;
    assign sample_a   = sweeping ? 1'b1 : cal_sample_a;
    assign sample_b   = sweeping ? 1'b1 : cal_sample_b;
    assign cmp_clk    = sweeping ? 1'b0 : cal_cmp_clk;
    assign swap       = sweeping ? 1'b0 : cal_swap;

    // ------------------------------------------------------------ sweep
    initial begin
        edge_count     = 0;
        rst_n          = 1'b0;
        start          = 1'b0;
        start_code     = 5'd0;
        idle_edges     = 0;
        sweeping       = 1'b1;
        sweep_code     = 5'd0;
        climbs_started = 2'd0;
        finished       = 1'b0;
    end

    always @(clk) begin
        edge_count <= edge_count + 1;
        idle_edges <= det_enable ? 0 : idle_edges + 1;
        if (edge_count == RESET_EDGES)
            rst_n <= 1'b1;
        if (edge_count > SWEEP_EDGE && edge_count < SWEEP_EDGE + 32)
            sweep_code <= sweep_code + 5'd1;
        if (edge_count == SWEEP_END)
            sweeping <= 1'b0;
    end

    // ------------------------------------------------------------ climbs
    // From three codes above the sweep's notch, then from three below
    always @(negedge clk) begin
        if (start) begin
            start <= 1'b0;
        end else if (!sweeping && !busy && idle_edges >= IDLE_EDGES && climbs_started == 2'd0) begin
            file = $fopen(START_FILE, "r");
            if (file == 0)
                $fatal(1, "calibrate_cosim: no %s in the run folder", START_FILE);
            found = $fscanf(file, "%d %d", from_above, from_below);
            $fclose(file);
            if (found != 2)
                $fatal(1, "calibrate_cosim: %s does not hold two codes", START_FILE);
            start_code     <= from_above[4:0];
            start          <= 1'b1;
            climbs_started <= 2'd1;
        end else if (done && !busy && idle_edges >= IDLE_EDGES && climbs_started == 2'd1) begin
            start_code     <= from_below[4:0];
            start          <= 1'b1;
            climbs_started <= 2'd2;
        end else if (done && !busy && climbs_started == 2'd2) begin
            finished <= 1'b1;
        end
    end

endmodule
