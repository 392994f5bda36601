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
    input  wire logic signed [6:0]  error_negated,
    input  wire logic               toward_negated,
    input  wire logic               second_negated,
    input  wire logic        [3:0]  gain_first,
    input  wire logic        [3:0]  gain_second,
    input  wire logic               gain_second_on,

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
    output logic signed      [17:0] table_loop_phase,
    output logic             [3:0]  table_next_step,
    input  wire logic        [39:0] table_sums,
    input  wire logic        [11:0] table_end_codes,
    input  wire logic        [2:0]  table_select,

    output logic             [5:0]  phase_code,
    output logic             [1:0]  boundary,
    output logic                    skip_first,
    output logic                    extra_first,
    output logic                    boundary_still,
    output logic             [13:0] phase,
    output logic                    ramp_busy,
    output logic                    settled,
    output logic                    slip
);

    localparam int QUARTER = 256;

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
    logic signed [6:0]  second_toward;
    logic signed [21:0] first_term;
    logic signed [21:0] second_term;
    logic signed [17:0] residual_term;
    logic signed [17:0] phase_reg;
    logic        [13:0] table_phase;
    logic signed [17:0] phase_next;
    logic signed [17:0] phase_steady;
    logic signed [17:0] phase_looped;
    logic               loop_on;
    logic               below_min;
    logic               above_max;
    logic               late_last;
    logic               early_last;
    logic               late;
    logic               early;

    // the two shifted copies of the error towards the phase correction
    assign toward        = toward_negated ? error_negated : error_sum;
    assign second_toward = second_negated ? error_negated : error_sum;
    assign loop_on     = loop_run && !hold && !stale && transitions != 4'd0;
    assign first_term  = 22'(toward) <<< gain_first;
    assign second_term = 22'(gain_second_on ? second_toward : 7'sd0) <<< gain_second;

    // The range is enforced from the phase as registered, so a word's step
    // may pass the end by up to a third of a step; the table extends its end
    // steps over that.
    assign below_min = phase_reg < $signed({4'd0, phase_min});
    assign above_max = phase_reg > $signed({4'd0, phase_max});

    // The sums with and without the loop's terms are both formed, and
    // loop_on picks one at the end with the range.
    assign phase_steady = phase_reg + 18'(ramp_step);
    assign phase_looped = phase_reg + 18'(ramp_step) + 18'(first_term >>> 4) + 18'(second_term >>> 4)
                        + residual_term;

    always_comb begin
        if (below_min)      phase_next = $signed({4'd0, phase_min});
        else if (above_max) phase_next = $signed({4'd0, phase_max});
        else if (loop_on)   phase_next = phase_looped;
        else                phase_next = phase_steady;
    end

    // The lower end can now lie at phase 0, so a word's overshoot below it
    // is held at 0 and not wrapped to the top of the table.
    assign table_phase = (phase_reg < 18'sd0) ? 14'd0 : (phase_reg > 18'sd16383) ? 14'h3fff : phase_reg[13:0];
    assign phase       = table_phase;
    assign table_loop_phase = phase_reg;

    // The step of the next table phase, from registers: a word's update is
    // below 400 of the 1024 a step, so a phase that is neither loaded nor
    // held at an end stays within a step of this one.
    assign table_next_step = phase_load ? phase_load_value[13:10] : table_phase[13:10];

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

    assign boundary_still = boundary_move == 2'sd0;

    // ------------------------------------------------------------------------
    // Rate-limited code
    // ------------------------------------------------------------------------

    // The code moves by at most CODE_LIMIT a word and stays in 0 to 63. Each
    // of the table's candidates is held to that window on its own, and the
    // table's choice of candidate comes last.
    logic [6:0]        code_up;
    logic [6:0]        code_down;
    logic signed [7:0] window_low;
    logic signed [7:0] window_high;
    logic [5:0]        code_table [7];
    logic [5:0]        code_held_target;
    logic [5:0]        code_from_table;
    logic [5:0]        code_next;
    logic [5:0]        code_before;

    assign code_up     = {1'b0, phase_code} + 7'(CODE_LIMIT);
    assign code_down   = {1'b0, phase_code} - 7'(CODE_LIMIT);
    assign window_low  = code_down[6] ? 8'sd0 : $signed({1'b0, code_down});
    assign window_high = (code_up > 7'd63) ? 8'sd63 : $signed({1'b0, code_up});

    function automatic logic [5:0] held(input logic signed [7:0] value, input logic signed [7:0] low,
                                        input logic signed [7:0] high);
        return (value < low) ? 6'(low) : (value > high) ? 6'(high) : 6'(value);
    endfunction

    for (genvar k = 0; k < 5; k++) begin : limit
        assign code_table[k] = held($signed(table_sums[8*k +: 8]), window_low, window_high);
    end
    assign code_table[5]    = held($signed({2'b0, table_end_codes[5:0]}), window_low, window_high);
    assign code_table[6]    = held($signed({2'b0, table_end_codes[11:6]}), window_low, window_high);
    assign code_held_target = held($signed({2'b0, code_target}), window_low, window_high);

    always_comb begin
        case (table_select)
            3'd0:    code_from_table = code_table[0];
            3'd1:    code_from_table = code_table[1];
            3'd2:    code_from_table = code_table[2];
            3'd3:    code_from_table = code_table[3];
            3'd4:    code_from_table = code_table[4];
            3'd5:    code_from_table = code_table[5];
            default: code_from_table = code_table[6];
        endcase
    end

    assign code_next = hold ? phase_code : use_table ? code_from_table : code_held_target;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    // Both ends are judged a word late, from registers; the ramp's first
    // word is then a word later, which the end's quarter step covers.
    logic slip_low;
    logic slip_high;

    // Each end is judged on the sign of one sum of three, phase less the end
    // and the quarter step, so that a single carry chain decides it.
    logic signed [18:0] low_margin;
    logic signed [18:0] high_margin;

    assign low_margin  = 19'(phase_reg) - $signed({5'd0, phase_min}) - 19'(QUARTER);
    assign high_margin = 19'(phase_reg) - $signed({5'd0, phase_max}) + 19'(QUARTER - 1);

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
            slip_low      <= low_margin[18];
            slip_high     <= !high_margin[18];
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
    assign unused = ^{phase_reg[17:14], low_margin[17:0], high_margin[17:0]};

`ifndef SYNTHESIS
    // ------------------------------------------------------------------------
    // Error registered towards the correction a word early
    // ------------------------------------------------------------------------

    // The finder turns the error by direction_up as it registers it, so the
    // loop must be open in the word after direction_up changes.
    logic direction_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            direction_last <= 1'b1;
        end else if (word_enable) begin
            direction_last <= direction_up;
            if (direction_up != direction_last)
                assert (!loop_run) else $error("direction_up changed with the loop running");
        end
    end
`endif

endmodule

`default_nettype wire
