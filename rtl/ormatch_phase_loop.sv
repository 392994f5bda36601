// ==============================================================================
// ormatch_phase_loop.sv     phase accumulator, slip ramp and boundary
// ==============================================================================

`default_nettype none

module ormatch_phase_loop #(
    parameter int GAIN_NUMERATOR = 3,
    parameter int GAIN_SHIFT     = 5,
    parameter int FORWARD_WORDS  = 2,
    parameter int RAMP_RATE      = 64,
    parameter int CODE_LIMIT     = 2
) (
    input  wire logic               clk,
    input  wire logic               rst_n,

    // finder results of the last word
    input  wire logic        [3:0]  transitions,
    input  wire logic signed [6:0]  error_sum,

    // sequencer controls
    input  wire logic               direction_up,
    input  wire logic               use_table,
    input  wire logic        [5:0]  code_target,
    input  wire logic               loop_run,
    input  wire logic               correct_enable,
    input  wire logic               slip_enable,
    input  wire logic               hold,
    input  wire logic        [1:0]  quarter,
    input  wire logic               phase_load,
    input  wire logic        [13:0] phase_load_value,
    input  wire logic               ramp_request,
    input  wire logic signed [15:0] ramp_amount,
    input  wire logic               boundary_step,
    input  wire logic               boundary_up,
    input  wire logic        [13:0] phase_min,
    input  wire logic        [13:0] phase_max,

    // table lookup
    output logic             [13:0] table_phase,
    input  wire logic        [5:0]  table_code,

    output logic             [5:0]  phase_code,
    output logic             [1:0]  boundary,
    output logic                    skip_first,
    output logic                    extra_first,
    output logic                    boundary_moved,
    output logic             [13:0] phase,
    output logic                    ramp_busy,
    output logic                    slip
);

    localparam int QUARTER = 256;

    // K / n, scaled so that (error_sum * gain) >>> 4 is K times the mean error
    // in Q10 sample steps; error_sum is in half samples.
    function automatic logic [11:0] gain_of(input int count);
        return (count == 0) ? 12'd0
             : 12'((GAIN_NUMERATOR * 512 * 16 * 2 / (count * (1 << GAIN_SHIFT)) + 1) / 2);
    endfunction

    logic [11:0] gain;

    always_comb begin
        gain = '0;
        for (int n = 1; n <= 9; n++)
            if (transitions == 4'(n)) gain = gain_of(n);
    end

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
    logic signed [15:0] ramp_step;
    logic               ramp_done;

    assign ramp_now       = ramp_delayed[FORWARD_WORDS - 1];
    assign ramp_last      = ramp_delayed[FORWARD_WORDS];
    assign steps_now      = 6'((ramp_now + 16'sd512) >>> 10);
    assign steps_last     = 6'((ramp_last + 16'sd512) >>> 10);
    assign residual       = ramp_now - (16'(steps_now) <<< 10);
    assign ramp_busy      = ramp_active;
    assign boundary_moved = stale;
    assign ramp_done      = ramp == ramp_goal && ramp_last == ramp_goal;

    always_comb begin
        ramp_step = '0;
        if (ramp_active) begin
            if (ramp_goal - ramp > 16'(RAMP_RATE))       ramp_step = 16'(RAMP_RATE);
            else if (ramp - ramp_goal > 16'(RAMP_RATE))  ramp_step = -16'(RAMP_RATE);
            else                                         ramp_step = ramp_goal - ramp;
        end
    end

    // ------------------------------------------------------------------------
    // Loop update. The phase holds the ramp too; the ramp's fractional step,
    // seen by the finder one forward path later, is added back as K times the
    // residual, taken one word late.
    // ------------------------------------------------------------------------

    logic signed [18:0] mean_term;
    logic signed [17:0] residual_term;
    logic signed [17:0] increment;
    logic signed [17:0] total;
    logic signed [17:0] phase_reg;
    logic signed [17:0] phase_next;
    logic               late_last;
    logic               early_last;
    logic               late;
    logic               early;

    assign mean_term = 19'(error_sum) * $signed({7'd0, gain});
    assign increment = (loop_run && !hold && !stale && transitions != 4'd0)
                     ? (direction_up ? -18'(mean_term >>> 4) : 18'(mean_term >>> 4)) + residual_term
                     : 18'sd0;
    assign total     = phase_reg + increment + 18'(ramp_step);

    always_comb begin
        phase_next = total;
        if (total < $signed({4'd0, phase_min})) phase_next = $signed({4'd0, phase_min});
        if (total > $signed({4'd0, phase_max})) phase_next = $signed({4'd0, phase_max});
    end

    // The query may pass the last step by up to three quarters; that step's
    // span is zero, so the code stays at the last step.
    assign table_phase = phase_reg[13:0] + {4'd0, quarter, 8'd0};
    assign phase       = phase_reg[13:0];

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
        if (boundary_step)                                        boundary_move = boundary_up ? 2'sd1 : -2'sd1;
        else if (forward_steps > 0)                               boundary_move = 2'sd1;
        else if (forward_steps < 0)                               boundary_move = -2'sd1;
        else if (correct_enable && !stale && late && late_last)   boundary_move = 2'sd1;
        else if (correct_enable && !stale && early && early_last) boundary_move = -2'sd1;
    end

    // ------------------------------------------------------------------------
    // Rate-limited code
    // ------------------------------------------------------------------------

    logic [5:0] target;
    logic [6:0] code_up;
    logic [6:0] code_down;
    logic [5:0] code_next;

    assign target    = hold ? phase_code : (use_table ? table_code : code_target);
    assign code_up   = {1'b0, phase_code} + 7'(CODE_LIMIT);
    assign code_down = {1'b0, phase_code} - 7'(CODE_LIMIT);

    always_comb begin
        if ({1'b0, target} > code_up)                        code_next = code_up[5:0];
        else if (!code_down[6] && {1'b0, target} < code_down) code_next = code_down[5:0];
        else                                                 code_next = target;
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic slip_low;
    logic slip_high;

    assign slip_low  = phase_reg < $signed({4'd0, phase_min}) + 18'(QUARTER);
    assign slip_high = phase_reg > $signed({4'd0, phase_max}) - 18'(QUARTER);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_code    <= '0;
            phase_reg     <= 18'sd1024;
            residual_term <= '0;
            ramp          <= '0;
            ramp_goal     <= '0;
            ramp_active   <= 1'b0;
            for (int i = 0; i <= FORWARD_WORDS; i++) ramp_delayed[i] <= '0;
            boundary      <= 2'd1;
            skip_first    <= 1'b0;
            extra_first   <= 1'b0;
            stale         <= 1'b0;
            late_last     <= 1'b0;
            early_last    <= 1'b0;
            slip          <= 1'b0;
        end else begin
            phase_code    <= code_next;
            slip          <= 1'b0;
            residual_term <= 18'((32'(residual) * GAIN_NUMERATOR) >>> GAIN_SHIFT);

            // phase
            if (phase_load) phase_reg <= $signed({4'd0, phase_load_value});
            else            phase_reg <= phase_next;

            // ramp
            ramp_delayed[0] <= ramp;
            for (int i = 1; i <= FORWARD_WORDS; i++) ramp_delayed[i] <= ramp_delayed[i-1];
            if (ramp_active) begin
                ramp <= ramp + ramp_step;
                // the ramp stays in the phase; only its record is cleared
                if (ramp_done) begin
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
    assign unused = ^{mean_term[18], phase_reg[17:14]};

endmodule

`default_nettype wire
