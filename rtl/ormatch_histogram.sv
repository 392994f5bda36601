// ==============================================================================
// ormatch_histogram.sv      merged transition histogram of one CTLE code
// ==============================================================================

`default_nettype none

module ormatch_histogram (
    input  wire logic        clk,
    input  wire logic        rst_n,
    input  wire logic        clear,
    input  wire logic        count,
    input  wire logic [1:0]  quarter,
    input  wire logic        direction_up,
    input  wire logic [19:0] offset_counts,
    input  wire logic        start,
    output logic             done,
    output logic      [12:0] total,
    output logic      [4:0]  extent,
    output logic      [11:0] variance
);

    localparam int BINS = 24;

    // ------------------------------------------------------------------------
    // Bins of 50 ps: offset d (0 to 4, sample B - 2 + d) at quarter q goes to
    // bin 4 d + 4 - q, or 4 d + 4 + q when the crossing moves down with the code
    // ------------------------------------------------------------------------

    logic [12:0] bin [BINS];

    function automatic logic [4:0] bin_of(input int offset, input logic [1:0] q, input logic up);
        return up ? 5'(4 * offset + 4 - int'(q)) : 5'(4 * offset + 4 + int'(q));
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < BINS; i++) bin[i] <= '0;
        end else if (clear) begin
            for (int i = 0; i < BINS; i++) bin[i] <= '0;
        end else if (count) begin
            for (int d = 0; d < 5; d++)
                bin[bin_of(d, quarter, direction_up)] <= bin[bin_of(d, quarter, direction_up)]
                                                       + 13'(offset_counts[4*d +: 4]);
        end
    end

    // ------------------------------------------------------------------------
    // Processing: sums, extent above the set count, then the variance
    // (n S2 - S1^2) / n^2 in bins squared, Q4, by shift and add
    // ------------------------------------------------------------------------

    typedef enum logic [2:0] {
        IDLE, SUMS, EXTENT, MULTIPLY, DIVIDE, FINISH
    } step_t;

    step_t       step;
    logic [4:0]  index;
    logic [16:0] sum_first;
    logic [21:0] sum_second;
    logic [12:0] threshold;
    logic [4:0]  lowest;
    logic [4:0]  highest;
    logic        found;
    logic [1:0]  product_index;
    logic [4:0]  bit_index;
    logic [39:0] multiplicand;
    logic [21:0] multiplier;
    logic [39:0] accumulator;
    logic [39:0] n_s2;
    logic [39:0] s1_s1;
    logic [39:0] remainder;
    logic [39:0] divisor;
    logic [11:0] quotient;

    logic [12:0] current;
    logic [9:0]  square;
    logic [5:0]  operand_width;

    assign current = bin[index];
    assign square  = 10'(index * index);

    always_comb begin
        case (product_index)
            2'd0:    operand_width = 6'd13;
            2'd1:    operand_width = 6'd17;
            default: operand_width = 6'd13;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step          <= IDLE;
            index         <= '0;
            total         <= '0;
            sum_first     <= '0;
            sum_second    <= '0;
            threshold     <= '0;
            lowest        <= '0;
            highest       <= '0;
            found         <= 1'b0;
            product_index <= '0;
            bit_index     <= '0;
            multiplicand  <= '0;
            multiplier    <= '0;
            accumulator   <= '0;
            n_s2          <= '0;
            s1_s1         <= '0;
            remainder     <= '0;
            divisor       <= '0;
            quotient      <= '0;
            extent        <= '0;
            variance      <= '0;
            done          <= 1'b0;
        end else begin
            done <= 1'b0;
            case (step)
                IDLE: if (start) begin
                    step       <= SUMS;
                    index      <= '0;
                    total      <= '0;
                    sum_first  <= '0;
                    sum_second <= '0;
                end

                SUMS: begin
                    total      <= total + current;
                    sum_first  <= sum_first + 17'(current * index);
                    sum_second <= sum_second + 22'(current * square);
                    if (index == 5'(BINS - 1)) begin
                        step      <= EXTENT;
                        index     <= '0;
                        found     <= 1'b0;
                        lowest    <= '0;
                        highest   <= '0;
                    end else begin
                        index <= index + 5'd1;
                    end
                end

                EXTENT: begin
                    threshold <= total >> 5;
                    if (index != 5'd0 && current != 13'd0 && current >= threshold) begin
                        if (!found) lowest <= index;
                        highest <= index;
                        found   <= 1'b1;
                    end
                    if (index == 5'(BINS - 1)) begin
                        step          <= MULTIPLY;
                        product_index <= 2'd0;
                        bit_index     <= '0;
                        multiplicand  <= 40'(sum_second);
                        multiplier    <= 22'(total);
                        accumulator   <= '0;
                    end else begin
                        index <= index + 5'd1;
                    end
                end

                // n S2, then S1 S1, then n n
                MULTIPLY: begin
                    if (multiplier[0]) accumulator <= accumulator + multiplicand;
                    multiplicand <= multiplicand << 1;
                    multiplier   <= multiplier >> 1;
                    if (6'(bit_index) == operand_width - 6'd1) begin
                        bit_index <= '0;
                        case (product_index)
                            2'd0: begin
                                n_s2          <= multiplier[0] ? accumulator + multiplicand : accumulator;
                                product_index <= 2'd1;
                                multiplicand  <= 40'(sum_first);
                                multiplier    <= 22'(sum_first);
                                accumulator   <= '0;
                            end
                            2'd1: begin
                                s1_s1         <= multiplier[0] ? accumulator + multiplicand : accumulator;
                                product_index <= 2'd2;
                                multiplicand  <= 40'(total);
                                multiplier    <= 22'(total);
                                accumulator   <= '0;
                            end
                            default: begin
                                divisor   <= (multiplier[0] ? accumulator + multiplicand : accumulator) << 11;
                                remainder <= (n_s2 - s1_s1) << 4;
                                quotient  <= '0;
                                bit_index <= 5'd11;
                                step      <= DIVIDE;
                            end
                        endcase
                    end else begin
                        bit_index <= bit_index + 5'd1;
                    end
                end

                DIVIDE: begin
                    if (remainder >= divisor) begin
                        remainder <= remainder - divisor;
                        quotient  <= quotient | (12'd1 << bit_index);
                    end
                    divisor <= divisor >> 1;
                    if (bit_index == 5'd0) step <= FINISH;
                    else                   bit_index <= bit_index - 5'd1;
                end

                FINISH: begin
                    extent   <= found ? highest - lowest : 5'd31;
                    variance <= (total == 13'd0) ? 12'hfff : quotient;
                    done     <= 1'b1;
                    step     <= IDLE;
                end

                default: step <= IDLE;
            endcase
        end
    end

endmodule

`default_nettype wire
