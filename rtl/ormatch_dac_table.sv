// ==============================================================================
// ormatch_dac_table.sv      phase_code of every sample step
// ==============================================================================

`default_nettype none

module ormatch_dac_table (
    input  wire logic        clk,
    input  wire logic        rst_n,
    input  wire logic        word_enable,
    input  wire logic        clear,
    input  wire logic        record,
    input  wire logic [3:0]  record_step,
    input  wire logic [5:0]  record_code,
    input  wire logic [3:0]  top_step,
    input  wire logic signed [17:0] loop_phase,
    input  wire logic [3:0]  next_step,
    output logic      [39:0] near_sums,
    output logic      [11:0] end_codes,
    output logic      [2:0]  code_select,
    output logic      [13:0] phase_low,
    output logic      [13:0] phase_high,
    output logic             ends_ready
);

    // Each step keeps its code and the codes to the next step, so that the
    // lookup needs no subtraction.
    logic [5:0] step_code [16];
    logic [5:0] span      [16];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 16; i++) begin
                step_code[i] <= '0;
                span[i]      <= '0;
            end
        end else if (word_enable && clear) begin
            for (int i = 0; i < 16; i++) begin
                step_code[i] <= '0;
                span[i]      <= '0;
            end
        end else if (word_enable && record) begin
            step_code[record_step] <= record_code;
            span[record_step]      <= '0;
            if (record_step != 4'd0)
                span[record_step - 4'd1] <= (record_code > step_code[record_step - 4'd1])
                                          ? record_code - step_code[record_step - 4'd1] : 6'd0;
        end
    end

    // ------------------------------------------------------------------------
    // End fragments
    // ------------------------------------------------------------------------

    // The codes below step 1 and above the top step are less than a step of
    // clock delay, so step 1 and the top step are extended over them at
    // their own gain, one step at most each side. A backed-off step leaves a
    // stale entry above the top, so the top gain is taken from below it.
    logic [5:0]        top_code;
    logic [5:0]        top_span;
    logic signed [7:0] low_base;

    assign top_code = step_code[top_step];
    assign top_span = (top_step == 4'd0) ? 6'd0 : span[top_step - 4'd1];
    assign low_base = $signed({2'b0, step_code[1]}) - $signed({2'b0, span[1]});

    // Each fragment in Q10 of its step, by one shift-and-subtract division
    // after the other. Both are fresh once three divisions have ended after
    // the last record, so the sequencer waits only for a step recorded in
    // the last two codes of the sweep.
    logic        divide_high;
    logic [3:0]  divide_bit;
    logic        saturated;
    logic [5:0]  dividend;
    logic [5:0]  divisor;
    logic [5:0]  remainder;
    logic [6:0]  shifted;
    logic        take;
    logic [8:0]  quotient;
    logic [9:0]  quotient_next;
    logic [1:0]  passes;

    assign dividend      = divide_high ? 6'd63 - top_code : step_code[1];
    assign divisor       = divide_high ? top_span : span[1];
    assign shifted       = {remainder, 1'b0};
    assign take          = shifted >= {1'b0, divisor};
    assign quotient_next = {quotient, take};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divide_high <= 1'b0;
            divide_bit  <= '0;
            saturated   <= 1'b0;
            remainder   <= '0;
            quotient    <= '0;
            phase_low   <= 14'd1024;
            phase_high  <= '0;
        end else if (word_enable && divide_bit == 4'd0) begin
            saturated  <= dividend >= divisor;
            remainder  <= dividend;
            quotient   <= '0;
            divide_bit <= 4'd1;
        end else if (word_enable) begin
            remainder <= take ? 6'(shifted - {1'b0, divisor}) : shifted[5:0];
            quotient  <= quotient_next[8:0];
            // Each end lies one lookup fraction (64) beyond its fragment, so
            // that the truncated fraction still reaches the end code, which
            // the lookup clamps. A fragment of a step or more stops one step out.
            if (divide_bit == 4'd10) begin
                if (divide_high)
                    phase_high <= {top_step, 10'd0} + ((saturated || quotient_next > 10'd959)
                                                       ? 14'd1023 : {4'd0, quotient_next} + 14'd64);
                else
                    phase_low  <= (saturated || quotient_next > 10'd960)
                                ? 14'd0 : 14'd960 - {4'd0, quotient_next};
                divide_high <= !divide_high;
                divide_bit  <= '0;
            end else begin
                divide_bit <= divide_bit + 4'd1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                                                    passes <= '0;
        else if (word_enable && (clear || record))                     passes <= '0;
        else if (word_enable && divide_bit == 4'd10 && passes != 2'd3) passes <= passes + 2'd1;
    end

    assign ends_ready = passes == 2'd3;

    // ------------------------------------------------------------------------
    // Lookup
    // ------------------------------------------------------------------------

    // Linear within a step, on the top four bits of the fraction. A word's
    // phase lies within a step of the last one, or is loaded or held at an
    // end of the range, so next_step names the step it will lie in or next
    // to, and the gain and base of that step, its two neighbours and the
    // steps of both range ends are read a word ahead.
    function automatic logic [5:0] gain_at(input logic [3:0] at);
        return (at == 4'd0) ? span[1] : (at >= top_step) ? top_span : span[at];
    endfunction

    function automatic logic signed [7:0] base_at(input logic [3:0] at);
        return (at == 4'd0) ? low_base : $signed({2'b0, step_code[at]});
    endfunction

    localparam int NEAR = 5;

    logic [3:0]        below_step;
    logic [3:0]        above_step;
    logic [3:0]        near_step [NEAR];
    logic [3:0]        near_next [NEAR];
    logic [5:0]        near_gain [NEAR];
    logic signed [7:0] near_base [NEAR];
    logic [5:0]        low_code;
    logic [5:0]        high_code;
    logic signed [7:0] high_sum;
    logic [9:0]        high_product;

    assign below_step   = (next_step == 4'd0)  ? 4'd0  : next_step - 4'd1;
    assign above_step   = (next_step == 4'd15) ? 4'd15 : next_step + 4'd1;
    assign near_next[0] = below_step;
    assign near_next[1] = next_step;
    assign near_next[2] = above_step;
    assign near_next[3] = phase_low[13:10];
    assign near_next[4] = phase_high[13:10];
    assign high_product = gain_at(4'd15) * 4'd15 + 10'd8;
    assign high_sum     = base_at(4'd15) + $signed({2'b0, high_product[9:4]});

    // A phase past either end of the table reads the end code, step 0 at
    // fraction 0 or step 15 at fraction 15, which is read ahead as well.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low_code  <= '0;
            high_code <= '0;
            for (int k = 0; k < NEAR; k++) begin
                near_step[k] <= '0;
                near_gain[k] <= '0;
                near_base[k] <= '0;
            end
        end else if (word_enable) begin
            for (int k = 0; k < NEAR; k++) begin
                near_step[k] <= near_next[k];
                near_gain[k] <= gain_at(near_next[k]);
                near_base[k] <= base_at(near_next[k]);
            end
            low_code  <= (low_base < 0) ? 6'd0 : (low_base > 8'sd63) ? 6'd63 : low_base[5:0];
            high_code <= (high_sum < 0) ? 6'd0 : (high_sum > 8'sd63) ? 6'd63 : high_sum[5:0];
        end
    end

    // The sums of the five steps are formed side by side from the phase as
    // registered, and the step of the phase, or the end of the table it has
    // passed, picks one after the loop's rate limit, which also keeps the
    // code in range.
    logic              phase_below;
    logic              phase_above;
    logic [3:0]        step;
    logic [3:0]        fraction;
    logic [NEAR-1:0]   unused_product;
    logic [NEAR-1:0]   step_match;

    assign phase_below = loop_phase < 18'sd0;
    assign phase_above = loop_phase > 18'sd16383;
    assign step        = loop_phase[13:10];
    assign fraction    = loop_phase[9:6];
    assign end_codes   = {high_code, low_code};

    always_comb begin
        for (int k = 0; k < NEAR; k++) step_match[k] = step == near_step[k];
        if (phase_below)        code_select = 3'd5;
        else if (phase_above)   code_select = 3'd6;
        else if (step_match[1]) code_select = 3'd1;
        else if (step_match[0]) code_select = 3'd0;
        else if (step_match[2]) code_select = 3'd2;
        else if (step_match[3]) code_select = 3'd3;
        else                    code_select = 3'd4;
    end

    // base + (gain fraction + 8) / 16 is taken as one sum over 16 base + 8,
    // so that a single carry chain follows the partial products.
    for (genvar k = 0; k < NEAR; k++) begin : candidate
        logic signed [12:0] scaled;

        assign scaled              = $signed({near_base[k][7], near_base[k], 4'b1000})
                                   + $signed({3'b0, 10'(near_gain[k] * fraction)});
        assign near_sums[8*k +: 8] = scaled[11:4];
        assign unused_product[k]   = ^{scaled[12], scaled[3:0]};
    end

    // The last bits of the fraction and of the products are below one code.
    logic unused;
    assign unused = ^{loop_phase[5:0], unused_product, high_product[3:0]};

`ifndef SYNTHESIS
    // ------------------------------------------------------------------------
    // Lookup a word ahead
    // ------------------------------------------------------------------------

    // Inside the table the step is always one of those read a word before,
    // and once the table and its top step have held still for a word
    // the code picked is the one read from the whole table at the phase.
    logic [3:0]        table_step;
    logic [3:0]        table_fraction;
    logic [5:0]        direct_product;
    logic signed [7:0] direct_sum;
    logic [5:0]        direct_code;
    logic [5:0]        code;
    logic              table_still;
    logic [3:0]        top_before;
    logic              checking;

    assign table_step     = phase_below ? 4'd0 : phase_above ? 4'd15 : loop_phase[13:10];
    assign table_fraction = phase_below ? 4'd0 : phase_above ? 4'd15 : loop_phase[9:6];
    assign direct_product = 6'((10'(gain_at(table_step) * table_fraction) + 10'd8) >> 4);
    assign direct_sum     = base_at(table_step) + $signed({2'b0, direct_product});
    assign direct_code    = (direct_sum < 0) ? 6'd0 : (direct_sum > 8'sd63) ? 6'd63 : direct_sum[5:0];
    logic signed [7:0] picked_sum;

    assign picked_sum     = (code_select == 3'd5) ? 8'(low_code) : (code_select == 3'd6) ? 8'(high_code)
                          : $signed(near_sums[8*code_select +: 8]);
    assign code           = (picked_sum < 0) ? 6'd0 : (picked_sum > 8'sd63) ? 6'd63 : picked_sum[5:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            table_still <= 1'b0;
            top_before  <= '0;
            checking    <= 1'b0;
        end else if (word_enable) begin
            table_still <= !(clear || record);
            top_before  <= top_step;
            checking    <= 1'b1;
            if (checking && !phase_below && !phase_above)
                assert (step_match != '0)
                    else $error("phase step %0d is none of the steps read ahead (next to %0d)", step, near_step[1]);
            if (table_still && top_before == top_step)
                assert (code == direct_code)
                    else $error("code %0d read ahead, %0d from the table", code, direct_code);
        end
    end
`endif

endmodule

`default_nettype wire
