// ==============================================================================
// ormatch_histogram.sv      merged transition histogram of one CTLE code
// ==============================================================================

`default_nettype none

module ormatch_histogram (
    input  wire logic        clk,
    input  wire logic        rst_n,
    input  wire logic        rst_rt_n,
    input  wire logic        word_enable,
    input  wire logic        word_enable_next,
    input  wire logic        clear,
    input  wire logic        count,
    input  wire logic [1:0]  quarter,
    input  wire logic        direction_up,
    input  wire logic [19:0] offset_counts,
    input  wire logic        start,
    output logic             done,
    output logic      [12:0] total,
    output logic      [4:0]  extent,
    output logic      [11:0] variance,
    output logic      [8:0]  mean
);

    localparam int BINS       = 24;
    localparam int OFFSETS    = 5;
    localparam int QUARTERS   = 4;
    localparam int COUNT_BITS = 11;

    // The search counts each quarter over 120 words of at most nine
    // transitions, so a count stays below 1,080 and takes 11 bits.
    localparam int SCAN_WORDS = 56;

    // ------------------------------------------------------------------------
    // Counts of offset d (0 to 4, sample B - 2 + d) at quarter q. They are bin
    // 4 d + 4 - q of 50 ps, or 4 d + 4 + q when the crossing moves down with
    // the code; the other bins of the 24 are empty.
    // ------------------------------------------------------------------------

    logic [COUNT_BITS-1:0] tally         [QUARTERS][OFFSETS];
    logic [COUNT_BITS-1:0] quarter_total [QUARTERS];
    logic [COUNT_BITS-1:0] tally_next    [OFFSETS];
    logic [COUNT_BITS-1:0] quarter_next;
    logic [3:0]            word_total;

    assign word_total = offset_counts[3:0] + offset_counts[7:4] + offset_counts[11:8]
                      + offset_counts[15:12] + offset_counts[19:16];

    // The counts of a quarter load under a register of their own that is high
    // with the word enable, so that the wide enable net does not pass another
    // gate and a second tree in its one period.
    logic [QUARTERS-1:0] rt_tally_load;

    always_ff @(posedge clk or negedge rst_rt_n) begin
        if (!rst_rt_n) rt_tally_load <= '0;
        else for (int q = 0; q < QUARTERS; q++)
            rt_tally_load[q] <= word_enable_next && (clear || (count && quarter == 2'(q)));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int q = 0; q < QUARTERS; q++) begin
                for (int d = 0; d < OFFSETS; d++) tally[q][d] <= '0;
                quarter_total[q] <= '0;
            end
        end else begin
            for (int q = 0; q < QUARTERS; q++) begin
                if (rt_tally_load[q]) begin
                    for (int d = 0; d < OFFSETS; d++) tally[q][d] <= clear ? '0 : tally_next[d];
                    quarter_total[q] <= clear ? '0 : quarter_next;
                end
            end
        end
    end

    // one adder an offset, on the quarter being counted
    always_comb begin
        for (int d = 0; d < OFFSETS; d++)
            tally_next[d] = tally[quarter][d] + COUNT_BITS'(offset_counts[4*d +: 4]);
        quarter_next = quarter_total[quarter] + COUNT_BITS'(word_total);
    end

    // ------------------------------------------------------------------------
    // Processing. Each quarter sees every crossing at a whole sample, so its
    // counts up to an offset are its distribution function at that offset;
    // the four interleave on the 50 ps grid, and their differences are the
    // histogram. One pass over the 24 bins takes the distribution values, the
    // extent, the differences and their moments. Then come the variance
    // S2 / n - (S1 / n)^2 in bins squared, Q4, by serial division and shift
    // and add. The mean, given out in bins at Q4, is taken to Q10 before it
    // is squared. At Q4 its truncation alone moved the variance by up to 1.5
    // bins squared near the middle bins, more than the difference between
    // two codes 50 ps apart in width. The pass is held to 56 words, so that
    // done comes as many words after start as the search has always waited.
    // ------------------------------------------------------------------------

    typedef enum logic [2:0] {
        IDLE, SCAN, DIVIDE, SQUARE, FINISH
    } step_t;

    step_t       step;
    logic [5:0]  index;

    // bin read by the pass
    logic [1:0]  scan_quarter;
    logic [2:0]  scan_group;
    logic [2:0]  scan_offset;
    logic        scan_used;
    logic [12:0] current;

    always_comb begin
        scan_quarter = direction_up ? 2'(-index[1:0]) : index[1:0];
        scan_group   = direction_up ? 3'((index[4:0] + 5'(scan_quarter)) >> 2) : index[4:2];
        scan_offset  = scan_group - 3'd1;
        scan_used    = index < 6'(BINS) && scan_group >= 3'd1 && scan_group <= 3'd5;
        current      = '0;
        for (int q = 0; q < QUARTERS; q++)
            for (int d = 0; d < OFFSETS; d++)
                if (scan_used && scan_quarter == 2'(q) && scan_offset == 3'(d))
                    current = 13'(tally[q][d]);
    end

    // pipeline of the pass: a stage that works on bin i runs at index i + 1
    // to i + 5
    logic [12:0] current_reg;
    logic [1:0]  quarter_reg;
    logic [4:0]  index_reg;
    logic [12:0] below [QUARTERS];
    logic [12:0] raw_total;
    logic [12:0] function_value;
    logic [12:0] function_last;
    logic [4:0]  function_index;
    logic [1:0]  function_quarter;
    logic [12:0] low_point;
    logic [12:0] high_point;
    logic [12:0] density;
    logic [4:0]  density_index;
    logic [4:0]  lowest;
    logic [4:0]  highest;
    logic        found;
    logic        found_high;
    logic [12:0] counted;
    logic [17:0] first_product;
    logic [4:0]  product_bin;
    logic [21:0] second_product;
    logic [16:0] sum_first;
    logic [21:0] sum_second;

    // The extent runs from the first point where a quarter's distribution
    // reaches 1/256 of that quarter's transitions to the first where it
    // reaches 255/256, so that quarters holding slightly different counts
    // never widen it. The trim stays below the 8 crossings a quarter of one
    // PRBS7 pattern, or the crossing after the longest run would go unseen.
    logic [COUNT_BITS-1:0] point_total;

    assign point_total = quarter_total[function_quarter];
    assign low_point   = 13'(point_total >> 8);
    assign high_point  = {2'b0, point_total - (point_total >> 8)};

    // division and square
    logic        second_pass;
    logic [4:0]  bit_index;
    logic [27:0] dividend;
    logic [12:0] remainder;
    logic [16:0] quotient;
    logic [17:0] second_mean;
    logic [14:0] square_bits;
    logic [29:0] square;
    logic [29:0] square_addend;
    logic [13:0] trial;
    logic        quotient_bit;
    logic [17:0] quotient_final;
    logic [17:0] square_q8;

    assign square_q8 = 18'(square >> 12);

    // one restoring division step: the next dividend bit into the remainder,
    // and the quotient with that step's bit
    assign trial          = {remainder[12:0], dividend[27]};
    assign quotient_bit   = counted != 13'd0 && trial >= {1'b0, counted};
    assign quotient_final = {quotient[16:0], quotient_bit};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int q = 0; q < QUARTERS; q++) below[q] <= '0;
            step             <= IDLE;
            index            <= '0;
            current_reg      <= '0;
            quarter_reg      <= '0;
            index_reg        <= '0;
            raw_total        <= '0;
            function_value   <= '0;
            function_last    <= '0;
            function_index   <= '0;
            function_quarter <= '0;
            density          <= '0;
            density_index    <= '0;
            lowest           <= '0;
            highest          <= '0;
            found            <= 1'b0;
            found_high       <= 1'b0;
            counted          <= '0;
            first_product    <= '0;
            product_bin      <= '0;
            second_product   <= '0;
            sum_first        <= '0;
            sum_second       <= '0;
            second_pass      <= 1'b0;
            bit_index        <= '0;
            dividend         <= '0;
            remainder        <= '0;
            quotient         <= '0;
            second_mean      <= '0;
            square_bits      <= '0;
            square           <= '0;
            square_addend    <= '0;
            total            <= '0;
            extent           <= '0;
            variance         <= '0;
            mean             <= '0;
            done             <= 1'b0;
        end else if (word_enable) begin
            done <= 1'b0;

            case (step)
                IDLE: if (start) begin
                    step          <= SCAN;
                    index         <= '0;
                    raw_total     <= '0;
                    function_last <= '0;
                    found         <= 1'b0;
                    found_high    <= 1'b0;
                    lowest        <= '0;
                    highest       <= '0;
                    counted       <= '0;
                    sum_first     <= '0;
                    sum_second    <= '0;
                    for (int q = 0; q < QUARTERS; q++) below[q] <= '0;
                end

                SCAN: begin
                    // read
                    if (index < 6'(BINS)) begin
                        current_reg <= current;
                        quarter_reg <= scan_quarter;
                        index_reg   <= index[4:0];
                    end

                    // distribution value
                    if (index >= 6'd1 && index <= 6'(BINS)) begin
                        raw_total          <= raw_total + current_reg;
                        function_value     <= below[quarter_reg] + current_reg;
                        below[quarter_reg] <= below[quarter_reg] + current_reg;
                        function_index     <= index_reg;
                        function_quarter   <= quarter_reg;
                    end

                    // difference and extent
                    if (index >= 6'd2 && index <= 6'(BINS + 1)) begin
                        density       <= (function_value > function_last) ? function_value - function_last : 13'd0;
                        function_last <= function_value;
                        density_index <= function_index;
                        if (!found && function_value != 13'd0 && function_value >= low_point) begin
                            lowest <= function_index;
                            found  <= 1'b1;
                        end
                        if (!found_high && function_value != 13'd0 && function_value >= high_point) begin
                            highest    <= function_index;
                            found_high <= 1'b1;
                        end
                    end

                    // moments: n, sum of i h, sum of i i h
                    if (index >= 6'd3 && index <= 6'(BINS + 2)) begin
                        counted       <= counted + density;
                        first_product <= 18'(density * density_index);
                        product_bin   <= density_index;
                    end
                    if (index >= 6'd4 && index <= 6'(BINS + 3)) begin
                        sum_first      <= sum_first + 17'(first_product);
                        second_product <= 22'(first_product * product_bin);
                    end
                    if (index >= 6'd5 && index <= 6'(BINS + 4))
                        sum_second <= sum_second + second_product;

                    if (index == 6'(SCAN_WORDS - 1)) begin
                        step        <= DIVIDE;
                        total       <= raw_total;
                        second_pass <= 1'b0;
                        bit_index   <= 5'd27;
                        dividend    <= {sum_second[19:0], 8'd0};
                        remainder   <= '0;
                        quotient    <= '0;
                    end else begin
                        index <= index + 6'd1;
                    end
                end

                // S2 / n in Q8, then S1 / n in Q10, one bit a word, both within
                // 14-bit subtractions
                DIVIDE: begin
                    dividend <= dividend << 1;
                    if (quotient_bit) begin
                        remainder <= 13'(trial - {1'b0, counted});
                        quotient  <= {quotient[15:0], 1'b1};
                    end else begin
                        remainder <= trial[12:0];
                        quotient  <= {quotient[15:0], 1'b0};
                    end
                    if (bit_index != 5'd0) begin
                        bit_index <= bit_index - 5'd1;
                    end else if (!second_pass) begin
                        second_mean <= quotient_final;
                        second_pass <= 1'b1;
                        bit_index   <= 5'd27;
                        dividend    <= {1'd0, sum_first[16:0], 10'd0};
                        remainder   <= '0;
                        quotient    <= '0;
                    end else begin
                        square_bits   <= 15'(quotient_final);
                        mean          <= 9'(quotient_final >> 6);
                        square_addend <= 30'(quotient_final);
                        square        <= '0;
                        bit_index     <= 5'd14;
                        step          <= SQUARE;
                    end
                end

                // mean squared in Q20 by shift and add
                SQUARE: begin
                    if (square_bits[0]) square <= square + square_addend;
                    square_bits   <= square_bits >> 1;
                    square_addend <= square_addend << 1;
                    if (bit_index == 5'd0) step <= FINISH;
                    else                   bit_index <= bit_index - 5'd1;
                end

                FINISH: begin
                    extent   <= (found && found_high && highest >= lowest) ? highest - lowest : 5'd31;
                    variance <= (counted == 13'd0) ? 12'hfff
                              : (second_mean > square_q8) ? 12'((second_mean - square_q8) >> 4) : 12'd0;
                    done     <= 1'b1;
                    step     <= IDLE;
                end

                default: step <= IDLE;
            endcase
        end
    end

endmodule

`default_nettype wire
