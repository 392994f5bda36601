// ==============================================================================
// ormatch_registers.sv      APB register block with word-side handshake
// ==============================================================================

`default_nettype none

module ormatch_registers (
    input  wire logic        pclk,
    input  wire logic        presetn,
    input  wire logic        psel,
    input  wire logic        penable,
    input  wire logic        pwrite,
    input  wire logic [5:0]  paddr,
    input  wire logic [31:0] pwdata,
    output logic      [31:0] prdata,
    output logic             pready,

    input  wire logic        clk_rt,
    input  wire logic        rst_word_n,
    input  wire logic        word_enable,
    input  wire logic [31:0] status,
    input  wire logic [31:0] ctle,
    input  wire logic [31:0] phase,
    input  wire logic [31:0] prbs_errors,
    input  wire logic [31:0] prbs_bits,
    output logic             enable,
    output logic             restart,
    output logic             ctle_override,
    output logic      [2:0]  ctle_override_code,
    output logic             override_falling,
    output logic             phase_hold,
    output logic             prbs_clear,
    output logic      [31:0] timeouts,
    output logic      [7:0]  common_mode_wait
);

    localparam logic [3:0] CTRL        = 4'h0;
    localparam logic [3:0] STATUS      = 4'h1;
    localparam logic [3:0] CTLE        = 4'h2;
    localparam logic [3:0] PHASE       = 4'h3;
    localparam logic [3:0] PRBS_ERRORS = 4'h4;
    localparam logic [3:0] PRBS_BITS   = 4'h5;
    localparam logic [3:0] TIMEOUTS    = 4'h6;
    localparam logic [3:0] STARTUP     = 4'h7;

    // DLL 40, calibration 24, search 96, phase 32, in units of 64 words
    localparam logic [31:0] TIMEOUTS_RESET = {8'd32, 8'd96, 8'd24, 8'd40};

    // The wait of 84 x 64 words (34.4 us) after rst_n covers the pads' common
    // mode, which settles through the board coupling with a time constant of
    // about 11 us and is extrapolated to within 20 mV by then.
    localparam logic [7:0] COMMON_MODE_WAIT_RESET = 8'd84;

    // ------------------------------------------------------------------------
    // APB side
    // ------------------------------------------------------------------------

    logic        presetn_sync;
    logic        request;
    logic        busy;
    logic        acknowledge_seen;
    logic        acknowledge_sync;
    logic        acknowledge;
    logic [3:0]  address;
    logic        writing;
    logic [31:0] write_data;
    logic [31:0] read_hold;

    ormatch_reset_sync apb_reset (.clk(pclk), .rst_n(presetn), .rst_sync_n(presetn_sync));
    ormatch_sync acknowledge_synchroniser (
        .clk(pclk), .rst_n(presetn_sync), .enable(1'b1), .d(acknowledge), .q(acknowledge_sync));

    always_ff @(posedge pclk or negedge presetn_sync) begin
        if (!presetn_sync) begin
            request          <= 1'b0;
            busy             <= 1'b0;
            acknowledge_seen <= 1'b0;
            address          <= '0;
            writing          <= 1'b0;
            write_data       <= '0;
            prdata           <= '0;
            pready           <= 1'b0;
        end else begin
            pready <= 1'b0;
            if (psel && penable && !busy && !pready) begin
                busy       <= 1'b1;
                address    <= paddr[5:2];
                writing    <= pwrite;
                write_data <= pwdata;
                request    <= ~request;
            end
            if (busy && acknowledge_sync != acknowledge_seen) begin
                acknowledge_seen <= acknowledge_sync;
                busy             <= 1'b0;
                pready           <= 1'b1;
                prdata           <= read_hold;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Word side
    // ------------------------------------------------------------------------

    logic request_sync;
    logic request_seen;
    logic [31:0] read_value;

    ormatch_sync request_synchroniser (
        .clk(clk_rt), .rst_n(rst_word_n), .enable(word_enable), .d(request), .q(request_sync));

    always_comb begin
        case (address)
            CTRL:        read_value = {23'd0, override_falling, 1'b0, phase_hold, ctle_override_code,
                                       ctle_override, 1'b0, enable};
            STATUS:      read_value = status;
            CTLE:        read_value = ctle;
            PHASE:       read_value = phase;
            PRBS_ERRORS: read_value = prbs_errors;
            PRBS_BITS:   read_value = prbs_bits;
            TIMEOUTS:    read_value = timeouts;
            STARTUP:     read_value = {24'd0, common_mode_wait};
            default:     read_value = '0;
        endcase
    end

    // Writes to read-only or unmapped offsets are dropped and still acknowledged.
    always_ff @(posedge clk_rt or negedge rst_word_n) begin
        if (!rst_word_n) begin
            request_seen       <= 1'b0;
            acknowledge        <= 1'b0;
            read_hold          <= '0;
            enable             <= 1'b1;
            restart            <= 1'b0;
            ctle_override      <= 1'b0;
            ctle_override_code <= 3'd4;
            override_falling   <= 1'b0;
            phase_hold         <= 1'b0;
            prbs_clear         <= 1'b0;
            timeouts           <= TIMEOUTS_RESET;
            common_mode_wait   <= COMMON_MODE_WAIT_RESET;
        end else if (word_enable) begin
            restart    <= 1'b0;
            prbs_clear <= 1'b0;
            if (request_sync != request_seen) begin
                request_seen <= request_sync;
                acknowledge  <= ~acknowledge;
                read_hold    <= writing ? 32'd0 : read_value;
                if (writing && address == CTRL) begin
                    enable             <= write_data[0];
                    restart            <= write_data[1];
                    ctle_override      <= write_data[2];
                    ctle_override_code <= write_data[5:3];
                    phase_hold         <= write_data[6];
                    prbs_clear         <= write_data[7];
                    override_falling   <= write_data[8];
                end
                if (writing && address == TIMEOUTS) timeouts <= write_data;
                if (writing && address == STARTUP)  common_mode_wait <= write_data[7:0];
            end
        end
    end

    logic unused;
    assign unused = ^{paddr[1:0], write_data[31:9]};

endmodule

`default_nettype wire
