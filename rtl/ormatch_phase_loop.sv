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
    input  wire logic               word_enable,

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
    output logic                    settled,
    output logic                    slip
);

    localparam int QUARTER = 256;

    // K / n is applied as two shifted copies of the error sum (in half
    // samples), the nearest sum or difference of two powers of two to
    // K 512 / n in Q10 steps with four more fraction bits; the largest error
    // is 6 %, at nine transitions.
    typedef struct packed {
        logic [3:0] first;
        logic [3:0] second;
        logic       second_on;
        logic       subtract;
    } gain_t;

    function automatic gain_t gain_of(input int count);
        gain_t best;
        int    target;
        int    high;
        int    error;
        int    best_error;
        best   = '0;
        target = (GAIN_NUMERATOR * 512 * 16 * 2 / (count * (1 << GAIN_SHIFT)) + 1) / 2;
        high   = 0;
        for (int k = 0; k < 15; k++) if ((1 << k) <= target) high = k;
        best.first = 4'(high);
        best_error = target - (1 << high);
        for (int k = 0; k < high; k++) begin
            error = target - (1 << high) - (1 << k);
            if (error < 0) error = -error;
            if (error < best_error) begin
                best_error     = error;
                best.second    = 4'(k);
                best.second_on = 1'b1;
                best.subtract  = 1'b0;
            end
            error = (1 << (high + 1)) - (1 << k) - target;
            if (error < 0) error = -error;
            if (error < best_error) begin
                best_error     = error;
                best.first     = 4'(high + 1);
                best.second    = 4'(k);
                best.second_on = 1'b1;
                best.subtract  = 1'b1;
            end
            best.first = best.subtract ? 4'(high + 1) : 4'(high);
        end
        return best;
    endfunction

    gain_t gain;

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
    logic signed [15:0] ramp_left;
    logic signed [15:0] ramp_delayed [FORWARD_WORDS + 2];
    logic               ramp_active;
    logic               stale;

    logic signed [15:0] ramp_now;
    logic signed [15:0] ramp_last;
    logic signed [15:0] ramp_older;
    logic signed [5:0]  steps_now;
    logic signed [5:0]  steps_last;
    logic signed [15:0] residual;
    logic signed [15:0] ramp_step;
    logic               ramp_done;

    // A ramp value reaches the finder's input three words after its own
    // register: one word to phase_code, then the link's two to the newer
    // half of the widened word. ramp_now is two words old, so the boundary
    // register takes it on exactly that word.
    assign ramp_now       = ramp_delayed[FORWARD_WORDS - 1];
    assign ramp_last      = ramp_delayed[FORWARD_WORDS];
    assign steps_now      = 6'((ramp_now + 16'sd512) >>> 10);
    assign steps_last     = 6'((ramp_last + 16'sd512) >>> 10);
    assign ramp_older     = ramp_delayed[FORWARD_WORDS + 1];
    assign residual       = 16'((17'(ramp_last) + 17'(ramp_older)) >>> 1) - (16'(steps_last) <<< 10);
    assign ramp_busy      = ramp_active;
    assign boundary_moved = stale;
    assign ramp_done      = ramp_left == 16'sd0 && ramp_last == ramp_goal;

    // what is left of the ramp is kept, so the step needs no subtraction
    always_comb begin
        ramp_step = '0;
        if (ramp_active) begin
            if (ramp_left > 16'sd0 + 16'(RAMP_RATE))       ramp_step = 16'(RAMP_RATE);
            else if (ramp_left < 16'sd0 - 16'(RAMP_RATE))  ramp_step = -16'(RAMP_RATE);
            else                                         ramp_step = ramp_left;
        end
    end

    // ------------------------------------------------------------------------
    // Loop update. The phase holds the ramp too; the ramp's fractional step,
    // seen by the finder one forward path later, is added back as K times the
    // residual. The word now in the error sum holds two clock periods, one
    // from each of the last two ramp values, so the residual is their mean
    // less the boundary of that word; a residual a word out of step biases
    // the loop by about a word of ramp in every slip.
    // ------------------------------------------------------------------------

    logic signed [6:0]  toward;
    logic signed [21:0] first_term;
    logic signed [21:0] second_term;
    logic signed [17:0] residual_term;
    logic signed [17:0] phase_reg;
    logic signed [17:0] phase_next;
    logic               loop_on;
    logic               below_min;
    logic               above_max;
    logic               late_last;
    logic               early_last;
    logic               late;
    logic               early;

    // error towards the phase correction, then the two shifted copies
    assign toward      = direction_up ? -error_sum : error_sum;
    assign loop_on     = loop_run && !hold && !stale && transitions != 4'd0;
    assign first_term  = loop_on ? (22'(toward) <<< gain.first) : 22'sd0;
    assign second_term = !(loop_on && gain.second_on) ? 22'sd0
                       : gain.subtract ? -(22'(toward) <<< gain.second) : (22'(toward) <<< gain.second);

    // The range is enforced from the phase as registered, so a word's step
    // may pass the end by up to a third of a step; the table extends its end
    // steps over that.
    assign below_min = phase_reg < $signed({4'd0, phase_min});
    assign above_max = phase_reg > $signed({4'd0, phase_max});

    always_comb begin
        if (below_min)      phase_next = $signed({4'd0, phase_min});
        else if (above_max) phase_next = $signed({4'd0, phase_max});
        else                phase_next = phase_reg + 18'(first_term >>> 4) + 18'(second_term >>> 4)
                                       + (loop_on ? residual_term : 18'sd0) + 18'(ramp_step);
    end

    // The lower end can now lie at phase 0, so a word's overshoot below it
    // is held at 0 and not wrapped to the top of the table.
    assign table_phase = (phase_reg < 18'sd0) ? 14'd0 : (phase_reg > 18'sd16383) ? 14'h3fff : phase_reg[13:0];
    assign phase       = table_phase;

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
    logic [5:0] code_before;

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

    // Both ends are judged a word late, from registers; the ramp's first
    // word is then a word later, which the end's quarter step covers.
    logic slip_low;
    logic slip_high;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_code    <= '0;
            settled       <= 1'b0;
            code_before   <= '0;
            slip_low      <= 1'b0;
            slip_high     <= 1'b0;
            phase_reg     <= 18'sd1024;
            residual_term <= '0;
            ramp          <= '0;
            ramp_goal     <= '0;
            ramp_left     <= '0;
            ramp_active   <= 1'b0;
            for (int i = 0; i <= FORWARD_WORDS + 1; i++) ramp_delayed[i] <= '0;
            boundary      <= 2'd1;
            skip_first    <= 1'b0;
            extra_first   <= 1'b0;
            stale         <= 1'b0;
            late_last     <= 1'b0;
            early_last    <= 1'b0;
            slip          <= 1'b0;
        end else if (word_enable) begin
            phase_code    <= code_next;
            slip_low      <= phase_reg < $signed({4'd0, phase_min}) + 18'(QUARTER);
            slip_high     <= phase_reg > $signed({4'd0, phase_max}) - 18'(QUARTER);
            code_before   <= phase_code;
            settled       <= phase_code == code_before;
            slip          <= 1'b0;
            residual_term <= 18'((32'(residual) * GAIN_NUMERATOR) >>> GAIN_SHIFT);

            // phase
            if (phase_load) phase_reg <= $signed({4'd0, phase_load_value});
            else            phase_reg <= phase_next;

            // ramp
            ramp_delayed[0] <= ramp;
            for (int i = 1; i <= FORWARD_WORDS + 1; i++) ramp_delayed[i] <= ramp_delayed[i-1];
            if (ramp_active) begin
                ramp      <= ramp + ramp_step;
                ramp_left <= ramp_left - ramp_step;
                // the ramp stays in the phase; only its record is cleared
                if (ramp_done) begin
                    ramp        <= '0;
                    ramp_left   <= '0;
                    ramp_goal   <= '0;
                    ramp_active <= 1'b0;
                    for (int i = 0; i <= FORWARD_WORDS + 1; i++) ramp_delayed[i] <= '0;
                end
            end else if (ramp_request && !hold) begin
                ramp_goal   <= ramp_amount;
                ramp_left   <= ramp_amount;
                ramp_active <= 1'b1;
            end else if (slip_enable && !hold && !slip && (slip_low || slip_high)) begin
                ramp_goal   <= slip_low ? 16'sd4096 : -16'sd4096;
                ramp_left   <= slip_low ? 16'sd4096 : -16'sd4096;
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
    assign unused = ^{phase_reg[17:14]};

endmodule

`default_nettype wire
