// ==============================================================================
// ormatch_phase_loop.sv     phase accumulator, slip ramp and boundary
// ==============================================================================

`default_nettype none

module ormatch_phase_loop #(
    parameter int GAIN_NUMERATOR = 3,
    parameter int GAIN_SHIFT     = 5,
    parameter int FORWARD_WORDS  = 3,
    parameter int RAMP_RATE      = 64,
    parameter int CODE_LIMIT     = 2
) (
    input  wire logic              clk,
    input  wire logic              rst_n,

    // finder results of the last word
    input  wire logic       [3:0]  transitions,
    input  wire logic signed [6:0] error_sum,

    // sequencer controls
    input  wire logic              direction_up,
    input  wire logic              use_table,
    input  wire logic       [5:0]  code_target,
    input  wire logic              loop_run,
    input  wire logic              correct_enable,
    input  wire logic              slip_enable,
    input  wire logic              hold,
    input  wire logic       [1:0]  quarter,
    input  wire logic              phase_load,
    input  wire logic       [13:0] phase_load_value,
    input  wire logic              ramp_request,
    input  wire logic signed [15:0] ramp_amount,
    input  wire logic              boundary_step,
    input  wire logic              boundary_up,
    input  wire logic       [13:0] phase_min,
    input  wire logic       [13:0] phase_max,

    // table lookup
    output logic            [13:0] table_phase,
    input  wire logic       [5:0]  table_code,

    output logic            [5:0]  phase_code,
    output logic            [1:0]  boundary,
    output logic                   skip_first,
    output logic                   extra_first,
    output logic                   boundary_moved,
    output logic            [13:0] phase,
    output logic                   ramp_busy,
    output logic                   slip
);

    localparam int ONE_STEP = 1024;
    localparam int HALF     = 512;
    localparam int QUARTER  = 256;

    // ------------------------------------------------------------------------
    // Mean error of the word in samples, Q10
    // ------------------------------------------------------------------------

    logic [9:0] reciprocal;

    always_comb begin
        case (transitions)
            4'd1:    reciprocal = 10'd512;
            4'd2:    reciprocal = 10'd256;
            4'd3:    reciprocal = 10'd171;
            4'd4:    reciprocal = 10'd128;
            4'd5:    reciprocal = 10'd102;
            4'd6:    reciprocal = 10'd85;
            4'd7:    reciprocal = 10'd73;
            4'd8:    reciprocal = 10'd64;
            4'd9:    reciprocal = 10'd57;
            default: reciprocal = 10'd0;
        endcase
    end

    logic signed [17:0] mean_error;
    assign mean_error = 18'(error_sum) * $signed({8'd0, reciprocal});

    // ------------------------------------------------------------------------
    // Slip ramp, fed forward into the phase and, one forward path later, into
    // the boundary index
    // ------------------------------------------------------------------------

    logic signed [15:0] ramp;
    logic signed [15:0] ramp_goal;
    logic signed [15:0] ramp_delayed [FORWARD_WORDS + 1];
    logic               ramp_active;
    logic               stale;

    logic signed [15:0] ramp_now;
    logic signed [15:0] ramp_last;
    logic signed [5:0]  steps_now;
    logic signed [5:0]  steps_last;
    logic signed [15:0] residual;

    assign ramp_now   = ramp_delayed[FORWARD_WORDS - 1];
    assign ramp_last  = ramp_delayed[FORWARD_WORDS];
    assign steps_now  = 6'((ramp_now + 16'sd512) >>> 10);
    assign steps_last = 6'((ramp_last + 16'sd512) >>> 10);
    assign residual   = ramp_now - (16'(steps_now) <<< 10);
    assign ramp_busy      = ramp_active;
    assign boundary_moved = stale;

    // ------------------------------------------------------------------------
    // Loop update
    // ------------------------------------------------------------------------

    logic signed [17:0] compensated;
    logic signed [21:0] scaled;
    logic signed [17:0] increment;
    logic signed [17:0] phase_loop;
    logic signed [17:0] phase_next;
    logic signed [17:0] total;
    logic signed [17:0] query;
    logic               late_last;
    logic               early_last;
    logic               late;
    logic               early;

    assign compensated = direction_up ? mean_error - 18'(residual) : -mean_error - 18'(residual);
    assign scaled      = 22'(compensated) * 22'(GAIN_NUMERATOR);
    assign increment   = (loop_run && !hold && !stale && transitions != 4'd0)
                       ? -18'(scaled >>> GAIN_SHIFT) : 18'sd0;

    always_comb begin
        phase_next = phase_loop + increment;
        if (phase_next + 18'(ramp) < 18'(phase_min)) phase_next = 18'(phase_min) - 18'(ramp);
        if (phase_next + 18'(ramp) > 18'(phase_max)) phase_next = 18'(phase_max) - 18'(ramp);
    end

    assign total = phase_loop + 18'(ramp);

    always_comb begin
        query = total + 18'(32'(quarter) * QUARTER);
        if (query < 18'(phase_min)) query = 18'(phase_min);
        if (query > 18'(phase_max)) query = 18'(phase_max);
    end

    assign table_phase = query[13:0];
    assign phase       = total[13:0];

    // late or early by more than one sample in two words running
    assign late  = transitions != 4'd0 && 8'(error_sum) > $signed({3'd0, transitions, 1'b0});
    assign early = transitions != 4'd0 && 8'(error_sum) < -$signed({3'd0, transitions, 1'b0});

    // ------------------------------------------------------------------------
    // Boundary index
    // ------------------------------------------------------------------------

    logic signed [5:0] forward_steps;
    logic signed [1:0] boundary_move;

    assign forward_steps = direction_up ? steps_now - steps_last : steps_last - steps_now;

    always_comb begin
        boundary_move = 2'sd0;
        if (boundary_step)                          boundary_move = boundary_up ? 2'sd1 : -2'sd1;
        else if (forward_steps > 0)                 boundary_move = 2'sd1;
        else if (forward_steps < 0)                 boundary_move = -2'sd1;
        else if (correct_enable && !stale && late && late_last)   boundary_move = 2'sd1;
        else if (correct_enable && !stale && early && early_last) boundary_move = -2'sd1;
    end

    // ------------------------------------------------------------------------
    // Rate-limited code
    // ------------------------------------------------------------------------

    logic [5:0]        target;
    logic signed [7:0] difference;
    logic [5:0]        code_next;

    assign target     = hold ? phase_code : (use_table ? table_code : code_target);
    assign difference = $signed({2'b0, target}) - $signed({2'b0, phase_code});

    always_comb begin
        if (difference > 8'(CODE_LIMIT))       code_next = phase_code + 6'(CODE_LIMIT);
        else if (difference < -8'(CODE_LIMIT)) code_next = phase_code - 6'(CODE_LIMIT);
        else                                   code_next = target;
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic slip_low;
    logic slip_high;

    assign slip_low  = total < 18'(phase_min) + 18'(QUARTER);
    assign slip_high = total > 18'(phase_max) - 18'(QUARTER);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_code  <= '0;
            phase_loop  <= 18'(ONE_STEP);
            ramp        <= '0;
            ramp_goal   <= '0;
            ramp_active <= 1'b0;
            for (int i = 0; i <= FORWARD_WORDS; i++) ramp_delayed[i] <= '0;
            boundary    <= 2'd1;
            skip_first  <= 1'b0;
            extra_first <= 1'b0;
            stale       <= 1'b0;
            late_last   <= 1'b0;
            early_last  <= 1'b0;
            slip        <= 1'b0;
        end else begin
            phase_code <= code_next;
            slip       <= 1'b0;

            // phase
            if (phase_load) phase_loop <= 18'(phase_load_value);
            else            phase_loop <= phase_next;

            // ramp
            ramp_delayed[0] <= ramp;
            for (int i = 1; i <= FORWARD_WORDS; i++) ramp_delayed[i] <= ramp_delayed[i-1];
            if (ramp_active) begin
                if (ramp < ramp_goal)
                    ramp <= (ramp_goal - ramp > 16'(RAMP_RATE)) ? ramp + 16'(RAMP_RATE) : ramp_goal;
                else if (ramp > ramp_goal)
                    ramp <= (ramp - ramp_goal > 16'(RAMP_RATE)) ? ramp - 16'(RAMP_RATE) : ramp_goal;
                else if (ramp_last == ramp_goal) begin
                    // fold the finished ramp into the loop phase
                    phase_loop  <= phase_next + 18'(ramp_goal);
                    ramp        <= '0;
                    ramp_goal   <= '0;
                    ramp_active <= 1'b0;
                    for (int i = 0; i <= FORWARD_WORDS; i++) ramp_delayed[i] <= '0;
                end
            end else if (ramp_request && !hold) begin
                ramp_goal   <= ramp_amount;
                ramp_active <= 1'b1;
            end else if (slip_enable && !hold && (slip_low || slip_high)) begin
                ramp_goal   <= slip_low ? 16'sd4096 : -16'sd4096;
                ramp_active <= 1'b1;
                slip        <= 1'b1;
            end

            // boundary
            boundary    <= boundary + 2'(boundary_move);
            skip_first  <= boundary == 2'd3 && boundary_move == 2'sd1;
            extra_first <= boundary == 2'd0 && boundary_move == -2'sd1;
            stale       <= boundary_move != 2'sd0;
            if (boundary_move != 2'sd0 || stale) begin
                late_last  <= 1'b0;
                early_last <= 1'b0;
            end else begin
                late_last  <= late;
                early_last <= early;
            end
        end
    end

    logic unused;
    assign unused = ^{scaled[21:18], query[17:14], total[17:14], HALF[0]};

endmodule

`default_nettype wire
