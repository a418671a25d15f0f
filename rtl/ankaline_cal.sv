// ============================================================================
// ankaline_cal.sv
// Hill-climb calibration of the T-section capacitor code
// ============================================================================

module ankaline_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] start_code,
    input  logic       cmp_out,
    output logic [4:0] code,
    output logic       run,
    output logic       det_enable,
    output logic       sample_a,
    output logic       sample_b,
    output logic       cmp_clk,
    output logic       swap,
    output logic       busy,
    output logic       done
);

    // ------------------------------------------------------------ timing
    // Cycles of the 25 MHz clock. WAKE_CYCLES covers the bias of the
    // preamplifier and detector after det_enable rises, SETTLE_CYCLES the
    // notch and the detector after each code change. From power-up the
    // detector starts near 1 V while the preamplifier's input coupling
    // charges, and comes within 0.1 mV of its level 650 ns after det_enable
    // rises at ss_hot, so the first hold waits 22 cycles (880 ns).
    // The detector is slowest at low levels on the slow cold corner: there
    // one settle cycle held two neighbouring codes 2 mV apart, and two
    // cycles hold them 9 mV apart.
    localparam int WAKE_CYCLES    = 20;
    localparam int SETTLE_CYCLES  = 2;
    localparam int DECISION_LIMIT = 80;

    localparam int COUNT_BITS    = 5;
    localparam int DECISION_BITS = 7;

    localparam logic [COUNT_BITS-1:0]    WAKE_LAST     = COUNT_BITS'(WAKE_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0]    SETTLE_LAST   = COUNT_BITS'(SETTLE_CYCLES - 1);
    localparam logic [DECISION_BITS-1:0] DECISION_LAST = DECISION_BITS'(DECISION_LIMIT - 1);

    typedef enum logic [3:0] {
        IDLE,
        WAKE,
        TRACK_A,
        TRACK_B,
        HOLD_B,
        FIRE_DIRECT,
        RESET_SWAPPED,
        FIRE_SWAPPED
    } state_t;

    state_t                   state;
    logic [COUNT_BITS-1:0]    count;
    logic [DECISION_BITS-1:0] decisions;
    logic [4:0]               current;
    logic [4:0]               left;
    logic                     left_valid;
    logic                     upward;
    logic                     agreed;
    logic                     direct_result;
    logic                     start_seen;

    // ------------------------------------------------------------ neighbours
    logic       at_end;
    logic       step_up;
    logic [4:0] neighbour;
    logic [4:0] behind;
    logic       behind_valid;

    assign at_end       = upward ? (current == 5'd31) : (current == 5'd0);
    assign step_up      = upward ^ at_end;
    assign neighbour    = step_up ? current + 5'd1 : current - 5'd1;
    assign behind       = step_up ? current - 5'd1 : current + 5'd1;
    assign behind_valid = step_up ? (current != 5'd0) : (current != 5'd31);

    // ------------------------------------------------------------ trim
    // The calibrated code less the notch code, one constant for every
    // corner, since the chip cannot know its corner. The notch lies three
    // codes above a code whose neighbours both hold every filter row within
    // 0.5 dB of the best code, at each of the four corners.
    localparam logic signed [3:0] TRIM_OFFSET = -4'sd3;

    logic signed [6:0] trimmed;
    logic        [4:0] final_code;

    assign trimmed = $signed({2'b00, current}) + 7'(TRIM_OFFSET);

    // Negative sums clamp to 0, sums of 32 and above to 31.
    assign final_code = trimmed[6] ? 5'd0 : trimmed[5] ? 5'd31 : trimmed[4:0];

    // ------------------------------------------------------------ timer
    logic timing;
    logic count_last;

    assign timing     = state == WAKE || state == TRACK_A || state == TRACK_B;
    assign count_last = count == (state == WAKE ? WAKE_LAST : SETTLE_LAST);

    // ------------------------------------------------------------ decision
    // The direct firing reads 1 when the current code's level (det_a) is the
    // larger; the swapped firing reads 1 when the neighbour's is. They agree
    // when the difference exceeds the comparator offset.
    logic agree;
    logic neighbour_smaller;
    logic last_decision;
    logic step_on;
    logic turn_back;

    assign agree             = direct_result != cmp_out;
    assign neighbour_smaller = direct_result;
    assign last_decision     = decisions == DECISION_LAST;

    // Before the first agreed decision a tie steps on, so that a start where
    // the preamplifier clips on both codes keeps moving. When the current
    // code is the smaller, the climb looks at the other side before moving.
    assign step_on   = !last_decision && (agree ? neighbour_smaller : !agreed);
    assign turn_back = !last_decision && agree && !neighbour_smaller && behind_valid
                       && !(left_valid && behind == left);

    // ------------------------------------------------------------ sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            count         <= '0;
            decisions     <= '0;
            current       <= 5'd16;
            left          <= 5'd16;
            left_valid    <= 1'b0;
            upward        <= 1'b0;
            agreed        <= 1'b0;
            direct_result <= 1'b0;
            start_seen    <= 1'b0;
            code          <= 5'd16;
            run           <= 1'b1;
            det_enable    <= 1'b0;
            sample_a      <= 1'b0;
            sample_b      <= 1'b0;
            cmp_clk       <= 1'b0;
            swap          <= 1'b0;
            busy          <= 1'b0;
            done          <= 1'b0;
        end else begin
            start_seen <= start;

            if (timing)
                count <= count_last ? '0 : count + 1'b1;

            case (state)
                IDLE: begin
                    if (start && !start_seen) begin
                        current    <= start_code;
                        code       <= start_code;
                        upward     <= start_code < 5'd16;
                        left_valid <= 1'b0;
                        agreed     <= 1'b0;
                        decisions  <= '0;
                        run        <= 1'b0;
                        det_enable <= 1'b1;
                        sample_a   <= 1'b1;
                        sample_b   <= 1'b1;
                        busy       <= 1'b1;
                        done       <= 1'b0;
                        state      <= WAKE;
                    end
                end

                WAKE: begin
                    if (count_last)
                        state <= TRACK_A;
                end

                // The code may change on the edge that opens sample_a: the
                // detector's output filter keeps the new level off the hold
                // capacitor for several nanoseconds.
                TRACK_A: begin
                    if (count_last) begin
                        sample_a <= 1'b0;
                        code     <= neighbour;
                        upward   <= step_up;
                        state    <= TRACK_B;
                    end
                end

                TRACK_B: begin
                    if (count_last) begin
                        sample_b <= 1'b0;
                        state    <= HOLD_B;
                    end
                end

                HOLD_B: begin
                    cmp_clk <= 1'b1;
                    state   <= FIRE_DIRECT;
                end

                FIRE_DIRECT: begin
                    direct_result <= cmp_out;
                    cmp_clk       <= 1'b0;
                    swap          <= 1'b1;
                    state         <= RESET_SWAPPED;
                end

                RESET_SWAPPED: begin
                    cmp_clk <= 1'b1;
                    state   <= FIRE_SWAPPED;
                end

                FIRE_SWAPPED: begin
                    cmp_clk   <= 1'b0;
                    swap      <= 1'b0;
                    decisions <= decisions + 1'b1;

                    if (step_on || turn_back) begin
                        left_valid <= 1'b1;
                        agreed     <= agreed || agree;
                        sample_a   <= 1'b1;
                        sample_b   <= 1'b1;
                        state      <= TRACK_A;

                        if (turn_back) begin
                            left   <= neighbour;
                            code   <= current;
                            upward <= !upward;
                        end else begin
                            left    <= current;
                            current <= neighbour;
                            code    <= neighbour;
                        end
                    end else begin
                        code       <= final_code;
                        run        <= 1'b1;
                        det_enable <= 1'b0;
                        busy       <= 1'b0;
                        done       <= 1'b1;
                        state      <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
