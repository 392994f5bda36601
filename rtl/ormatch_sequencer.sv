// ==============================================================================
// ormatch_sequencer.sv      training states and time-outs
// ==============================================================================

`default_nettype none

module ormatch_sequencer (
    input  wire logic               clk,
    input  wire logic               rst_n,
    input  wire logic               word_enable,

    // register block
    input  wire logic               enable,
    input  wire logic               restart,
    input  wire logic               ctle_override,
    input  wire logic        [2:0]  ctle_override_code,
    input  wire logic               override_falling,
    input  wire logic        [31:0] timeouts,
    input  wire logic        [7:0]  common_mode_wait,

    // data path
    input  wire logic               dll_lock,
    input  wire logic        [3:0]  transitions,
    input  wire logic signed [6:0]  error_sum,
    input  wire logic        [3:0]  loop_transitions,
    input  wire logic signed [6:0]  loop_error_sum,
    // Transitions at B and B + 1 decide no calibration step.
    /* verilator lint_off UNUSEDSIGNAL */
    input  wire logic        [19:0] offset_counts,
    /* verilator lint_on UNUSEDSIGNAL */
    input  wire logic        [5:0]  phase_code,
    input  wire logic               settled,
    input  wire logic        [13:0] phase,
    input  wire logic        [13:0] phase_min,
    input  wire logic        [13:0] phase_max,
    input  wire logic               ends_ready,
    input  wire logic               ramp_busy,
    input  wire logic               slip,
    input  wire logic               histogram_done,
    input  wire logic        [12:0] histogram_total,
    input  wire logic        [4:0]  histogram_extent,
    input  wire logic        [11:0] histogram_variance,
    input  wire logic signed [9:0]  histogram_gap,

    output logic             [3:0]  state,
    output logic                    dll_rst,
    output logic             [2:0]  ctle_code,
    output logic                    direction_up,
    output logic                    use_table,
    output logic             [5:0]  code_target,
    output logic                    loop_run,
    output logic                    correct_enable,
    output logic                    slip_enable,
    output logic             [1:0]  quarter,
    output logic                    phase_load,
    output logic             [13:0] phase_load_value,
    output logic                    ramp_request,
    output logic signed      [15:0] ramp_amount,
    output logic                    boundary_step,
    output logic                    boundary_up,
    output logic                    table_clear,
    output logic                    table_record,
    output logic             [3:0]  record_step,
    output logic             [5:0]  record_code,
    output logic                    histogram_clear,
    output logic                    histogram_count,
    output logic                    histogram_start,
    output logic                    locked,
    output logic                    loss_of_signal,
    output logic             [3:0]  steps,
    output logic             [2:0]  trained_code,
    output logic             [23:0] spreads,
    output logic             [15:0] slip_count,
    output logic                    falling_only
);

    // ------------------------------------------------------------------------
    // States, as read in STATUS
    // ------------------------------------------------------------------------

    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] DLL_WAIT    = 4'd1;
    localparam logic [3:0] DAC_CAL     = 4'd2;
    localparam logic [3:0] CTLE_SEARCH = 4'd3;
    localparam logic [3:0] CTLE_PICK   = 4'd4;
    localparam logic [3:0] PHASE_LOCK  = 4'd5;
    localparam logic [3:0] LOCKED      = 4'd6;
    localparam logic [3:0] DLL_FAIL    = 4'd8;
    localparam logic [3:0] CAL_FAIL    = 4'd9;
    localparam logic [3:0] EYE_FAIL    = 4'd10;
    localparam logic [3:0] PHASE_FAIL  = 4'd11;

    localparam int DLL_RESET_WORDS   = 313;
    localparam int DLL_STEADY_WORDS  = 256;
    localparam int DLL_TRIES         = 3;
    localparam int CAL_CTLE_CODE     = 4;
    localparam int ACQUIRE_WORDS     = 32;
    localparam int CODE_WORDS        = 16;
    localparam int SETTLE_WORDS      = 64;
    localparam int HISTOGRAM_WORDS   = 512;
    localparam int AVERAGE_WORDS     = 256;
    localparam int SLIP_SETTLE_WORDS = 32;
    localparam int LOSS_WORDS        = 16;
    localparam int MIN_STEPS         = 6;
    localparam int MIN_CAL_EDGES     = 1000;
    localparam int MIN_CODE_EDGES    = 1000;
    localparam int MAX_EXTENT_BINS   = 7;
    localparam int GAP_LIMIT         = 32;     // two 50 ps bins at Q4
    localparam int ONE_STEP          = 1024;

    // Sub-steps inside a state
    localparam logic [2:0] FIRST  = 3'd0;
    localparam logic [2:0] SECOND = 3'd1;
    localparam logic [2:0] THIRD  = 3'd2;
    localparam logic [2:0] FOURTH = 3'd3;
    localparam logic [2:0] FIFTH  = 3'd4;

    logic [2:0]         part;
    logic [15:0]        count;
    logic [15:0]        timer;
    logic [1:0]         tries;
    logic [5:0]         code_index;
    logic signed [5:0]  progress;
    logic signed [16:0] error_total;
    logic [16:0]        edge_total;
    logic [16:0]        cal_edges;
    logic [8:0]         lock_run;
    logic [4:0]         lock_loss;
    logic [4:0]         quiet;
    logic [5:0]         slip_settle;
    logic               centred;
    logic [13:0]        settled_phase;
    logic               best_valid;
    logic [2:0]         best_code;
    logic [4:0]         best_extent;
    logic [11:0]        best_variance;
    logic signed [9:0]  best_gap;

    logic [15:0] limit;
    logic        timed_out;
    logic [13:0] startup_count;
    logic        common_mode_ready;
    logic        wait_again;
    logic [13:0] centre;
    logic [13:0] centre_half;
    logic signed [15:0] centre_error;
    logic        transitions_seen;
    logic [13:0] quarters_top;

    always_comb begin
        case (state)
            DLL_WAIT:    limit = {2'b0, timeouts[7:0], 6'd0};
            DAC_CAL:     limit = {2'b0, timeouts[15:8], 6'd0};
            CTLE_SEARCH: limit = {2'b0, timeouts[23:16], 6'd0};
            default:     limit = {2'b0, timeouts[31:24], 6'd0};
        endcase
    end

    assign timed_out        = timer >= limit;
    assign centre_half      = 14'((15'(phase_min) + 15'(phase_max)) >> 1);
    assign centre           = 14'((15'(centre_half) + 15'(ONE_STEP / 2)) & ~15'(ONE_STEP - 1));
    assign centre_error     = $signed({2'b0, centre_half}) - $signed({2'b0, phase});
    assign transitions_seen = transitions != 4'd0;
    assign quarters_top     = phase_max - 14'(3 * ONE_STEP / 4);

    function automatic logic [15:0] magnitude(input logic signed [15:0] value);
        return value < 0 ? 16'(-value) : 16'(value);
    endfunction

    function automatic logic [16:0] magnitude17(input logic signed [16:0] value);
        return value < 0 ? 17'(-value) : 17'(value);
    endfunction

    // A calibration step is taken when the mean error passes 0.75 sample,
    // not 1, so that a crossing spread wider than a sample moves the boundary
    // before its tail reaches the next bit's window. At code 0 the boundary
    // is acquired word by word, on over half of the transitions being late
    // (seen at B + 2) or early (at B - 2 and B - 1).
    logic [3:0] word_late;
    logic [4:0] word_early;
    logic       up;
    logic       down;
    logic       cal_up;
    logic       cal_down;
    logic       word_up;
    logic       word_down;

    assign word_late  = offset_counts[19:16];
    assign word_early = {1'b0, offset_counts[3:0]} + {1'b0, offset_counts[7:4]};
    assign word_up    = transitions_seen && {word_late, 1'b0} > {1'b0, transitions};
    assign word_down  = transitions_seen && {word_early, 1'b0} > {2'b0, transitions};
    assign up         = edge_total >= 17'd4 && (error_total <<< 1) > $signed(edge_total + (edge_total << 1));
    assign down       = edge_total >= 17'd4 && (error_total <<< 1) < -$signed(edge_total + (edge_total << 1));

    // window average within a quarter step, and the distance from the centre,
    // both from registers
    logic [16:0]        error_magnitude;
    logic               window_settled;
    logic signed [15:0] centre_distance;
    logic               centre_far;

    logic better;
    assign better = histogram_total >= 13'(MIN_CODE_EDGES)
                 && histogram_extent <= 5'(MAX_EXTENT_BINS)
                 && (!best_valid
                     || histogram_extent < best_extent
                     || (histogram_extent == best_extent && histogram_variance < best_variance));

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    task automatic go(input logic [3:0] next);
        state <= next;
        part  <= FIRST;
        count <= '0;
        timer <= '0;
    endtask

    // ------------------------------------------------------------------------
    // Common-mode wait after rst_n
    // ------------------------------------------------------------------------

    // rst_n and a loss of transitions start the wait again, because a cable
    // plugged back in recharges the coupling capacitors. A CTRL restart, a
    // loss of dll_lock, or a write once the wait is over does not.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            startup_count     <= '0;
            common_mode_ready <= 1'b0;
        end else if (word_enable && wait_again) begin
            startup_count     <= '0;
            common_mode_ready <= 1'b0;
        end else if (word_enable && !common_mode_ready) begin
            startup_count     <= startup_count + 14'd1;
            common_mode_ready <= startup_count >= {common_mode_wait, 6'd0};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            part             <= FIRST;
            count            <= '0;
            timer            <= '0;
            tries            <= '0;
            dll_rst          <= 1'b1;
            ctle_code        <= 3'(CAL_CTLE_CODE);
            direction_up     <= 1'b1;
            use_table        <= 1'b0;
            code_target      <= '0;
            loop_run         <= 1'b0;
            correct_enable   <= 1'b0;
            slip_enable      <= 1'b0;
            quarter          <= '0;
            phase_load       <= 1'b0;
            phase_load_value <= '0;
            ramp_request     <= 1'b0;
            ramp_amount      <= '0;
            boundary_step    <= 1'b0;
            boundary_up      <= 1'b0;
            table_clear      <= 1'b0;
            table_record     <= 1'b0;
            record_step      <= '0;
            record_code      <= '0;
            histogram_clear  <= 1'b0;
            histogram_count  <= 1'b0;
            histogram_start  <= 1'b0;
            locked           <= 1'b0;
            loss_of_signal   <= 1'b0;
            steps            <= '0;
            trained_code     <= '0;
            spreads          <= '0;
            slip_count       <= '0;
            code_index       <= '0;
            progress         <= '0;
            error_total      <= '0;
            edge_total       <= '0;
            cal_edges        <= '0;
            lock_run         <= '0;
            lock_loss        <= '0;
            quiet            <= '0;
            wait_again       <= 1'b0;
            slip_settle      <= '0;
            centred          <= 1'b0;
            settled_phase    <= '0;
            best_valid       <= 1'b0;
            best_code        <= '0;
            best_extent      <= '0;
            best_variance    <= '0;
            best_gap         <= '0;
            falling_only     <= 1'b0;
            error_magnitude  <= '0;
            cal_up           <= 1'b0;
            cal_down         <= 1'b0;
            window_settled   <= 1'b0;
            centre_distance  <= '0;
            centre_far       <= 1'b0;
        end else if (word_enable) begin
            error_magnitude <= magnitude17(error_total);
            cal_up          <= up;
            cal_down        <= down;
            window_settled  <= edge_total >= 17'd128 && (error_magnitude << 1) < edge_total;
            centre_distance <= centre_error;
            centre_far      <= magnitude(centre_distance) > 16'(ONE_STEP);
            count           <= count + 16'd1;
            timer           <= (timer == 16'hffff) ? timer : timer + 16'd1;
            phase_load      <= 1'b0;
            ramp_request    <= 1'b0;
            boundary_step   <= 1'b0;
            table_clear     <= 1'b0;
            table_record    <= 1'b0;
            histogram_clear <= 1'b0;
            histogram_start <= 1'b0;
            histogram_count <= 1'b0;
            wait_again      <= 1'b0;
            if (slip && slip_count != 16'hffff) slip_count <= slip_count + 16'd1;

            case (state)

                IDLE: begin
                    dll_rst     <= 1'b1;
                    use_table   <= 1'b0;
                    code_target <= '0;
                    loop_run    <= 1'b0;
                    slip_enable <= 1'b0;
                    locked      <= 1'b0;
                    if (enable) begin
                        tries <= '0;
                        go(DLL_WAIT);
                    end
                end

                // hold dll_rst, release, wait for a steady lock
                DLL_WAIT: begin
                    use_table      <= 1'b0;
                    code_target    <= '0;
                    loop_run       <= 1'b0;
                    correct_enable <= 1'b0;
                    slip_enable    <= 1'b0;
                    locked         <= 1'b0;
                    ctle_code      <= 3'(CAL_CTLE_CODE);
                    if (part == FIRST) begin
                        dll_rst  <= 1'b1;
                        lock_run <= '0;
                        timer    <= '0;
                        if (count == 16'(DLL_RESET_WORDS - 1)) begin
                            dll_rst <= 1'b0;
                            part    <= SECOND;
                        end
                    end else begin
                        lock_run <= dll_lock ? lock_run + 9'd1 : '0;
                        if (dll_lock && lock_run == 9'(DLL_STEADY_WORDS - 1) && phase_code == 6'd0) begin
                            // a steady lock waits for the common mode, its time-out held
                            if (common_mode_ready) begin
                                go(DAC_CAL);
                            end else begin
                                lock_run <= lock_run;
                                timer    <= '0;
                            end
                        end else if (timed_out) begin
                            if (32'(tries) == DLL_TRIES - 1) begin
                                go(DLL_FAIL);
                            end else begin
                                tries <= tries + 2'd1;
                                go(DLL_WAIT);
                            end
                        end
                    end
                end

                // sweep every code, recording the code of each sample step
                DAC_CAL: begin
                    ctle_code      <= 3'(CAL_CTLE_CODE);
                    loop_run       <= 1'b0;
                    correct_enable <= 1'b0;
                    case (part)
                        FIRST: begin
                            table_clear  <= 1'b1;
                            code_target  <= '0;
                            code_index   <= '0;
                            progress     <= '0;
                            cal_edges    <= '0;
                            direction_up <= 1'b1;
                            steps        <= '0;
                            // acquire the boundary at code 0, one move every second word
                            if (count >= 16'd8 && count[0] && (word_up || word_down)) begin
                                boundary_step <= 1'b1;
                                boundary_up   <= word_up;
                            end
                            if (count == 16'(ACQUIRE_WORDS - 1)) begin
                                part  <= SECOND;
                                count <= '0;
                            end
                        end

                        SECOND: begin
                            code_target <= code_index;
                            if (count[3:0] == 4'd0) begin
                                error_total <= '0;
                                edge_total  <= '0;
                            end else if (count[3:0] >= 4'd8 && count[3:0] <= 4'd13) begin
                                error_total <= error_total + 17'(error_sum);
                                edge_total  <= edge_total + 17'(transitions);
                            end
                            if (count[3:0] == 4'(CODE_WORDS - 1)) begin
                                cal_edges <= cal_edges + edge_total;
                                if (cal_up || cal_down) begin
                                    boundary_step <= 1'b1;
                                    boundary_up   <= cal_up;
                                    if (progress == 6'sd0) begin
                                        direction_up <= cal_up;
                                        progress     <= 6'sd1;
                                        table_record <= 1'b1;
                                        record_step  <= 4'd1;
                                        record_code  <= code_index;
                                        steps        <= 4'd1;
                                    end else if (cal_up == direction_up) begin
                                        if (progress < 6'sd15) begin
                                            progress     <= progress + 6'sd1;
                                            table_record <= 1'b1;
                                            record_step  <= 4'(progress + 6'sd1);
                                            record_code  <= code_index;
                                            steps        <= 4'(progress + 6'sd1);
                                        end
                                    end else begin
                                        progress <= progress - 6'sd1;
                                        steps    <= (progress > 6'sd1) ? 4'(progress - 6'sd1) : 4'd0;
                                    end
                                end
                                if (code_index == 6'd63) part <= THIRD;
                                else                     code_index <= code_index + 6'd1;
                            end
                        end

                        // the end fragments' divisions, back to the last step,
                        // then a ramp to the centre
                        THIRD: begin
                            if (ends_ready) begin
                                if (cal_edges < 17'(MIN_CAL_EDGES) || 32'(steps) < MIN_STEPS) begin
                                    go(CAL_FAIL);
                                end else begin
                                    use_table        <= 1'b1;
                                    phase_load       <= 1'b1;
                                    phase_load_value <= {steps, 10'd0};
                                    part             <= FOURTH;
                                    count            <= '0;
                                end
                            end
                        end

                        FOURTH: begin
                            if (count >= 16'd8 && settled) begin
                                ramp_request <= 1'b1;
                                ramp_amount  <= $signed({2'b0, centre}) - $signed({2'b0, steps, 10'd0});
                                part         <= FIFTH;
                                count        <= '0;
                            end
                        end

                        FIFTH: begin
                            loop_run       <= 1'b1;
                            correct_enable <= 1'b1;
                            if (count >= 16'd4 && !ramp_busy) begin
                                code_index <= '0;
                                best_valid <= 1'b0;
                                go(ctle_override ? PHASE_LOCK : CTLE_SEARCH);
                            end
                        end

                        default: part <= FIRST;
                    endcase
                    if (timed_out && part != THIRD) go(CAL_FAIL);
                end

                // settle, histogram at four quarter-step offsets, process
                CTLE_SEARCH: begin
                    ctle_code <= code_index[2:0];
                    case (part)
                        FIRST: begin
                            loop_run       <= 1'b1;
                            correct_enable <= 1'b1;
                            quarter        <= '0;
                            // The quarter steps need three quarters of a step
                            // below the range end. A closed code before this one
                            // can leave the phase at the end, and offsets cut off
                            // there all read the same whole-sample histogram.
                            settled_phase  <= (phase > quarters_top) ? quarters_top : phase;
                            if (count == 16'(SETTLE_WORDS - 1)) begin
                                histogram_clear <= 1'b1;
                                part            <= SECOND;
                                count           <= '0;
                            end
                        end

                        // the loop held, the phase moved a quarter step at a time
                        SECOND: begin
                            loop_run        <= 1'b0;
                            correct_enable  <= 1'b0;
                            quarter         <= count[8:7];
                            histogram_count <= count[6:0] >= 7'd8;
                            if (count[6:0] == 7'd0) begin
                                phase_load       <= 1'b1;
                                phase_load_value <= settled_phase + {4'd0, count[8:7], 8'd0};
                            end
                            if (count == 16'(HISTOGRAM_WORDS - 1)) begin
                                part  <= THIRD;
                                count <= '0;
                            end
                        end

                        THIRD: begin
                            quarter <= '0;
                            if (count == 16'd0) begin
                                phase_load       <= 1'b1;
                                phase_load_value <= settled_phase;
                            end
                            if (count == 16'd1) histogram_start <= 1'b1;
                            // the CTLE register's spread is the larger extent of
                            // the two polarities in 100 ps, rounded up, and 7 for
                            // a code with too few transitions or over 650 ps
                            if (histogram_done) begin
                                spreads[3*code_index[2:0] +: 3] <=
                                    (histogram_total < 13'(MIN_CODE_EDGES) || histogram_extent > 5'd13)
                                    ? 3'd7 : 3'((histogram_extent + 5'd1) >> 1);
                                if (better) begin
                                    best_valid    <= 1'b1;
                                    best_code     <= code_index[2:0];
                                    best_extent   <= histogram_extent;
                                    best_variance <= histogram_variance;
                                    best_gap      <= histogram_gap;
                                end
                                if (code_index == 6'd7) begin
                                    state <= CTLE_PICK;
                                    part  <= FIRST;
                                    count <= '0;
                                end else begin
                                    code_index <= code_index + 6'd1;
                                    part       <= FIRST;
                                    count      <= '0;
                                end
                            end
                        end

                        default: part <= FIRST;
                    endcase
                    if (timed_out) go(EYE_FAIL);
                end

                // One polarity is tracked when the falling transitions of the
                // picked code lie 100 ps or more after the rising ones. With
                // the override, which skips the search, CTRL sets the choice.
                CTLE_PICK: begin
                    if (best_valid) begin
                        trained_code <= best_code;
                        ctle_code    <= best_code;
                        falling_only <= best_gap >= 10'(GAP_LIMIT);
                        go(PHASE_LOCK);
                    end else begin
                        go(EYE_FAIL);
                    end
                end

                // loop at K, window averages, one centring move
                PHASE_LOCK: begin
                    loop_run       <= 1'b1;
                    correct_enable <= 1'b1;
                    quarter        <= '0;
                    if (ctle_override) begin
                        ctle_code    <= ctle_override_code;
                        falling_only <= override_falling;
                    end
                    if (part == FIRST) begin
                        centred <= 1'b0;
                        if (count == 16'(SETTLE_WORDS - 1)) begin
                            part        <= SECOND;
                            count       <= '0;
                            error_total <= '0;
                            edge_total  <= '0;
                        end
                    end else if (part == SECOND) begin
                        if (count < 16'(AVERAGE_WORDS)) begin
                            error_total <= error_total + 17'(loop_error_sum);
                            edge_total  <= edge_total + 17'(loop_transitions);
                        end
                        // decided two words after the window, from registers
                        if (count == 16'(AVERAGE_WORDS + 1)) begin
                            count       <= '0;
                            error_total <= '0;
                            edge_total  <= '0;
                            if (window_settled) begin
                                if (!centred && centre_far) begin
                                    ramp_request <= 1'b1;
                                    ramp_amount  <= (centre_distance + 16'sd512) & ~16'sd1023;
                                    centred      <= 1'b1;
                                    part         <= THIRD;
                                end else begin
                                    locked         <= 1'b1;
                                    loss_of_signal <= 1'b0;
                                    lock_loss      <= '0;
                                    quiet          <= '0;
                                    slip_settle    <= '0;
                                    go(LOCKED);
                                end
                            end
                        end
                    end else begin
                        if (count >= 16'd4 && !ramp_busy) begin
                            part        <= SECOND;
                            count       <= '0;
                            error_total <= '0;
                            edge_total  <= '0;
                        end
                    end
                    if (timed_out) go(PHASE_FAIL);
                end

                // track; restart on a lasting loss of lock or of transitions
                LOCKED: begin
                    loop_run       <= 1'b1;
                    correct_enable <= 1'b1;
                    slip_enable    <= 1'b1;
                    timer          <= '0;
                    if (ctle_override) begin
                        ctle_code    <= ctle_override_code;
                        falling_only <= override_falling;
                    end
                    if (ramp_busy)                slip_settle <= 6'(SLIP_SETTLE_WORDS);
                    else if (slip_settle != 6'd0) slip_settle <= slip_settle - 6'd1;
                    if (ramp_busy || slip_settle != 6'd0 || dll_lock) lock_loss <= '0;
                    else                                              lock_loss <= lock_loss + 5'd1;
                    quiet <= transitions_seen ? 5'd0 : quiet + 5'd1;
                    if (lock_loss == 5'(LOSS_WORDS - 1) && !dll_lock && !ramp_busy && slip_settle == 6'd0) begin
                        locked <= 1'b0;
                        tries  <= '0;
                        go(DLL_WAIT);
                    end else if (quiet == 5'(LOSS_WORDS - 1) && !transitions_seen) begin
                        locked         <= 1'b0;
                        loss_of_signal <= 1'b1;
                        wait_again     <= 1'b1;
                        tries          <= '0;
                        go(DLL_WAIT);
                    end
                end

                // failures hold until restart
                default: begin
                    loop_run       <= 1'b0;
                    correct_enable <= 1'b0;
                    slip_enable    <= 1'b0;
                    locked         <= 1'b0;
                end
            endcase

            if (state != LOCKED) slip_enable <= 1'b0;
            if (restart || (!enable && state != IDLE)) begin
                locked <= 1'b0;
                tries  <= '0;
                go(enable ? DLL_WAIT : IDLE);
            end
        end
    end

endmodule

`default_nettype wire
