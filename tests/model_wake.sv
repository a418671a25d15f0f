// ============================================================================
// model_wake.sv
// Held detector levels of the model after a wake
// ============================================================================

`timescale 1ns / 1ps

module model_wake;

    logic  det_enable = 1'b0;
    logic  sample_a   = 1'b0;
    logic  sample_b   = 1'b0;
    logic  cmp_out;
    string path;

    localparam real LEVEL_V = 0.3;

    ankaline_model model (
        .code       (5'd0),
        .run        (1'b1),
        .det_enable (det_enable),
        .sample_a   (sample_a),
        .sample_b   (sample_b),
        .cmp_clk    (1'b0),
        .swap       (1'b0),
        .cmp_out    (cmp_out)
    );

    // One wake: both samplers track from det_enable's rise and open in turn
    task automatic wake(input string name, input real hold_a_ns, input real hold_b_ns);
        det_enable = 1'b1;
        sample_a   = 1'b1;
        sample_b   = 1'b1;
        #(hold_a_ns) sample_a = 1'b0;
        #(hold_b_ns - hold_a_ns) sample_b = 1'b0;
        #1;
        $display("%s_a_mv = %.4f", name, 1e3 * (model.det_a - LEVEL_V));
        $display("%s_b_mv = %.4f", name, 1e3 * (model.det_b - LEVEL_V));
        det_enable = 1'b0;
        #100;
    endtask

    initial begin
        if (!$value$plusargs("model=%s", path))
            $fatal(1, "model_wake: no +model=FILE");
        model.load(path);

        // after the model's own first update of level_now, 5 ns from the start
        #10 model.level_now = LEVEL_V;
        wake("first", 240.0, 320.0);
        wake("late", 1200.0, 1300.0);
        $display("worst_mv = %.4f", 1e3 * model.worst_wake_error);
        $finish;
    end

endmodule
