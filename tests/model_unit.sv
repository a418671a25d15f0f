// ============================================================================
// model_unit.sv
// Loss of one section and of the ladder from a parameter file
// ============================================================================

`timescale 1ns / 1ps

module model_unit;

    logic cmp_out;
    real  offset;
    int   code;
    string path;

    ankaline_model model (
        .code       (5'd0),
        .run        (1'b1),
        .det_enable (1'b0),
        .sample_a   (1'b0),
        .sample_b   (1'b0),
        .cmp_clk    (1'b0),
        .swap       (1'b0),
        .cmp_out    (cmp_out)
    );

    initial begin
        if (!$value$plusargs("model=%s", path))
            $fatal(1, "model_unit: no +model=FILE");
        if (!$value$plusargs("offset=%f", offset))
            offset = 0.0;
        if (!$value$plusargs("code=%d", code))
            code = 0;
        model.load(path);
        $display("shunt_section_loss_db = %.6f", model.section_loss_db(0, offset));
        $display("twoport_section_loss_db = %.6f", model.section_loss_db(1, offset));
        model.sections(offset);
        $display("ladder_loss_db = %.6f", model.loss_at(code, offset));
        $finish;
    end

endmodule
