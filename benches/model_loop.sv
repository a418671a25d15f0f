// ============================================================================
// model_loop.sv
// Calibration logic closed around the real-number model
// ============================================================================

`timescale 1ns / 1ps

module model_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] start_code,
    output logic [4:0] code,
    output logic       run,
    output logic       det_enable,
    output logic       sample_a,
    output logic       sample_b,
    output logic       cmp_clk,
    output logic       swap,
    output logic       busy,
    output logic       done,
    output logic       cmp_out
);

    ankaline_model model (.*);

    ankaline_cal calibration (.*);

endmodule
