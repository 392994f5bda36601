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
    input  wire logic [13:0] phase,
    output logic      [5:0]  code,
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

    // linear within a step, on the top four bits of the fraction
    logic [3:0]        step;
    logic [3:0]        fraction;
    logic [5:0]        gain;
    logic signed [7:0] base;
    logic [9:0]        product;
    logic signed [7:0] sum;

    assign step     = phase[13:10];
    assign fraction = phase[9:6];
    assign gain     = (step == 4'd0) ? span[1] : (step >= top_step) ? top_span : span[step];
    assign base     = (step == 4'd0) ? low_base : $signed({2'b0, step_code[step]});
    assign product  = gain * fraction + 10'd8;
    assign sum      = base + $signed({2'b0, product[9:4]});
    assign code     = (sum < 0) ? 6'd0 : (sum > 8'sd63) ? 6'd63 : sum[5:0];

    // The last bits of the fraction and of the product are below one code.
    logic unused;
    assign unused = ^{phase[5:0], product[3:0]};

endmodule

`default_nettype wire
