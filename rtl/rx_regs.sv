// Host register block on clk_core. Writes take effect on the rising clk_core and
// reads are combinational. Code registers are loaded by the host and by the loops,
// a loop's load winning a write in the same cycle.
module rx_regs (
    input  logic        clk,
    input  logic        rst_n,

    // host port
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // control strobes
    output logic        start,
    output logic        scan_request,
    output logic        power_down,
    output logic        errors_clear,
    output logic        code_write,

    // loads from the loops
    input  logic        term_load,
    input  logic [4:0]  term_value,
    input  logic        load_ep,
    input  logic        load_en,
    input  logic        load_op,
    input  logic        load_on,
    input  logic        load_mon,
    input  logic        load_mon_x2,
    input  logic [4:0]  value_even,
    input  logic [4:0]  value_odd,
    input  logic [6:0]  value_mon,
    input  logic        adapt_load,
    input  logic [2:0]  adapt_boost,
    input  logic [4:0]  adapt_tap,

    // status
    input  logic [2:0]  state_code,
    input  logic        trained,
    input  logic        scan_busy,
    input  logic        scan_done,
    input  logic        prbs_lock,
    input  logic [7:0]  recal_runs,
    input  logic        term_fail,
    input  logic [5:0]  offset_fail,
    input  logic [5:0]  offset_retry,
    input  logic        term_timeout,
    input  logic        offset_timeout,
    input  logic        scan_timeout,
    input  logic        recal_stuck,
    input  logic        scan_invalid,
    input  logic        scan_x2,
    input  logic [5:0]  trip_a,
    input  logic [5:0]  trip_b,
    input  logic [6:0]  edge_one_upper,
    input  logic [6:0]  edge_one_lower,
    input  logic [6:0]  edge_zero_upper,
    input  logic [6:0]  edge_zero_lower,
    input  logic [3:0]  edge_not_found,
    input  logic [15:0] prbs_errors,
    input  logic [3:0]  adapt_steps,
    input  logic        adapt_finished,
    input  logic        adapt_closed,
    input  logic        adapt_gave_up,
    input  logic        adapt_reversed,
    input  logic        adapt_timeout,

    // register values
    output logic [4:0]  term,
    output logic [2:0]  boost,
    output logic [4:0]  tap,
    output logic [4:0]  trim_ep,
    output logic [4:0]  trim_en,
    output logic [4:0]  trim_op,
    output logic [4:0]  trim_on,
    output logic [4:0]  trim_mon,
    output logic [6:0]  mon_code,
    output logic        h1sign,
    output logic [6:0]  mon_zero,
    output logic [6:0]  mon_zero_x2,
    output logic        mon_range,
    output logic        scan_force,
    output logic        adapt_enable,
    output logic [15:0] settle_units,
    output logic [15:0] recal_units,
    output logic [12:0] offset_samples_div8,
    output logic [12:0] scan_samples_div8
);

    localparam logic [4:0] ADDR_CTRL            = 5'h00;
    localparam logic [4:0] ADDR_STATUS          = 5'h01;
    localparam logic [4:0] ADDR_FLAGS           = 5'h02;
    localparam logic [4:0] ADDR_TRIPS           = 5'h03;
    localparam logic [4:0] ADDR_TERM            = 5'h04;
    localparam logic [4:0] ADDR_BOOST           = 5'h05;
    localparam logic [4:0] ADDR_TAP             = 5'h06;
    localparam logic [4:0] ADDR_TRIM_EP         = 5'h07;
    localparam logic [4:0] ADDR_TRIM_EN         = 5'h08;
    localparam logic [4:0] ADDR_TRIM_OP         = 5'h09;
    localparam logic [4:0] ADDR_TRIM_ON         = 5'h0A;
    localparam logic [4:0] ADDR_TRIM_MON        = 5'h0B;
    localparam logic [4:0] ADDR_MON_CODE        = 5'h0C;
    localparam logic [4:0] ADDR_H1SIGN          = 5'h0D;
    localparam logic [4:0] ADDR_MON_ZERO        = 5'h0E;
    localparam logic [4:0] ADDR_SETTLE          = 5'h0F;
    localparam logic [4:0] ADDR_RECAL           = 5'h10;
    localparam logic [4:0] ADDR_OFFSET_SAMPLES  = 5'h11;
    localparam logic [4:0] ADDR_SCAN_SAMPLES    = 5'h12;
    localparam logic [4:0] ADDR_EDGE_ONE_UPPER  = 5'h13;
    localparam logic [4:0] ADDR_EDGE_ONE_LOWER  = 5'h14;
    localparam logic [4:0] ADDR_EDGE_ZERO_UPPER = 5'h15;
    localparam logic [4:0] ADDR_EDGE_ZERO_LOWER = 5'h16;
    localparam logic [4:0] ADDR_PRBS_ERRORS     = 5'h17;
    localparam logic [4:0] ADDR_MON_RANGE       = 5'h18;
    localparam logic [4:0] ADDR_MON_ZERO_X2     = 5'h19;
    localparam logic [4:0] ADDR_ADAPT           = 5'h1A;
    localparam logic [4:0] ADDR_ADAPT_CODES     = 5'h1B;

    // 15.56 ms and 100.0 ms at 125 MHz, in units of 1024 cycles. SETTLE covers the
    // rx_vcm bench at ss from discharged board capacitors (12.75 ms) with 22 % to spare.
    localparam logic [15:0] SETTLE_RESET = 16'd1900;
    localparam logic [15:0] RECAL_RESET  = 16'd12207;


    // strobes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start        <= 1'b0;
            scan_request <= 1'b0;
            errors_clear <= 1'b0;
            code_write   <= 1'b0;
        end else begin
            start        <= we && addr == ADDR_CTRL && wdata[0];
            scan_request <= we && addr == ADDR_CTRL && wdata[1];
            errors_clear <= we && addr == ADDR_PRBS_ERRORS;
            code_write   <= we && addr >= ADDR_TERM && addr <= ADDR_H1SIGN;
        end
    end

    // host-only registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            power_down          <= 1'b0;
            trim_mon            <= 5'd16;
            h1sign              <= 1'b1;
            settle_units        <= SETTLE_RESET;
            recal_units         <= RECAL_RESET;
            offset_samples_div8 <= 13'd32;
            scan_samples_div8   <= 13'd32;
            mon_range           <= 1'b0;
            scan_force          <= 1'b0;
            adapt_enable        <= 1'b0;
        end else if (we) begin
            case (addr)
                ADDR_CTRL:           power_down          <= wdata[2];
                ADDR_ADAPT:          adapt_enable        <= wdata[0];
                ADDR_TRIM_MON:       trim_mon            <= wdata[4:0];
                ADDR_H1SIGN:         h1sign              <= wdata[0];
                ADDR_SETTLE:         settle_units        <= wdata;
                ADDR_RECAL:          recal_units         <= wdata;
                ADDR_OFFSET_SAMPLES: offset_samples_div8 <= wdata[15:3];
                ADDR_SCAN_SAMPLES:   scan_samples_div8   <= wdata[15:3];
                ADDR_MON_RANGE: begin
                    mon_range  <= wdata[0];
                    scan_force <= wdata[1];
                end
                default: ;
            endcase
        end
    end

    // registers the loops load
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            term     <= 5'd16;
            boost    <= 3'd0;
            tap      <= 5'd0;
            trim_ep  <= 5'd16;
            trim_en  <= 5'd16;
            trim_op  <= 5'd16;
            trim_on  <= 5'd16;
            mon_code    <= 7'd64;
            mon_zero    <= 7'd64;
            mon_zero_x2 <= 7'd64;
        end else begin
            if (term_load)
                term <= term_value;
            else if (we && addr == ADDR_TERM)
                term <= wdata[4:0];

            if (adapt_load)
                boost <= adapt_boost;
            else if (we && addr == ADDR_BOOST)
                boost <= wdata[2:0];

            if (adapt_load)
                tap <= adapt_tap;
            else if (we && addr == ADDR_TAP)
                tap <= wdata[4:0];

            if (load_ep)
                trim_ep <= value_even;
            else if (we && addr == ADDR_TRIM_EP)
                trim_ep <= wdata[4:0];

            if (load_en)
                trim_en <= value_even;
            else if (we && addr == ADDR_TRIM_EN)
                trim_en <= wdata[4:0];

            if (load_op)
                trim_op <= value_odd;
            else if (we && addr == ADDR_TRIM_OP)
                trim_op <= wdata[4:0];

            if (load_on)
                trim_on <= value_odd;
            else if (we && addr == ADDR_TRIM_ON)
                trim_on <= wdata[4:0];

            if (load_mon)
                mon_code <= value_mon;
            else if (we && addr == ADDR_MON_CODE)
                mon_code <= wdata[6:0];

            if (load_mon)
                mon_zero <= value_mon;
            else if (we && addr == ADDR_MON_ZERO)
                mon_zero <= wdata[6:0];

            if (load_mon_x2)
                mon_zero_x2 <= value_mon;
            else if (we && addr == ADDR_MON_ZERO_X2)
                mon_zero_x2 <= wdata[6:0];
        end
    end

    // read port
    logic [15:0] one_upper_word, one_lower_word, zero_upper_word, zero_lower_word;
    logic [15:0] flags_word, range_word, adapt_word;

    assign flags_word = {scan_invalid, recal_stuck, offset_retry[4:0], scan_timeout, offset_timeout, term_timeout,
                         offset_fail[4:0], term_fail};
    assign range_word = {6'd0, offset_retry[5], offset_fail[5], 3'd0, scan_x2, 2'b00, scan_force, mon_range};

    assign adapt_word = {3'd0, adapt_timeout, adapt_reversed, adapt_gave_up, adapt_closed, adapt_finished,
                         adapt_steps, 3'd0, adapt_enable};

    assign one_upper_word  = {edge_not_found[0], 8'd0, edge_one_upper};
    assign one_lower_word  = {edge_not_found[1], 8'd0, edge_one_lower};
    assign zero_upper_word = {edge_not_found[2], 8'd0, edge_zero_upper};
    assign zero_lower_word = {edge_not_found[3], 8'd0, edge_zero_lower};

    always_comb begin
        case (addr)
            ADDR_CTRL:            rdata = {13'd0, power_down, 2'b00};
            ADDR_STATUS:          rdata = {recal_runs, 1'b0, prbs_lock, scan_done, scan_busy, trained, state_code};
            ADDR_FLAGS:           rdata = flags_word;
            ADDR_TRIPS:           rdata = {2'b00, trip_b, 2'b00, trip_a};
            ADDR_TERM:            rdata = {11'd0, term};
            ADDR_BOOST:           rdata = {13'd0, boost};
            ADDR_TAP:             rdata = {11'd0, tap};
            ADDR_TRIM_EP:         rdata = {11'd0, trim_ep};
            ADDR_TRIM_EN:         rdata = {11'd0, trim_en};
            ADDR_TRIM_OP:         rdata = {11'd0, trim_op};
            ADDR_TRIM_ON:         rdata = {11'd0, trim_on};
            ADDR_TRIM_MON:        rdata = {11'd0, trim_mon};
            ADDR_MON_CODE:        rdata = {9'd0, mon_code};
            ADDR_H1SIGN:          rdata = {15'd0, h1sign};
            ADDR_MON_ZERO:        rdata = {9'd0, mon_zero};
            ADDR_SETTLE:          rdata = settle_units;
            ADDR_RECAL:           rdata = recal_units;
            ADDR_OFFSET_SAMPLES:  rdata = {offset_samples_div8, 3'b000};
            ADDR_SCAN_SAMPLES:    rdata = {scan_samples_div8, 3'b000};
            ADDR_EDGE_ONE_UPPER:  rdata = one_upper_word;
            ADDR_EDGE_ONE_LOWER:  rdata = one_lower_word;
            ADDR_EDGE_ZERO_UPPER: rdata = zero_upper_word;
            ADDR_EDGE_ZERO_LOWER: rdata = zero_lower_word;
            ADDR_PRBS_ERRORS:     rdata = prbs_errors;
            ADDR_MON_RANGE:       rdata = range_word;
            ADDR_MON_ZERO_X2:     rdata = {9'd0, mon_zero_x2};
            ADDR_ADAPT:           rdata = adapt_word;
            ADDR_ADAPT_CODES:     rdata = {3'd0, adapt_tap, 5'd0, adapt_boost};
            default:              rdata = 16'd0;
        endcase
    end

endmodule
