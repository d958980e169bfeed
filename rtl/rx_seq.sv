// Bring-up and mission sequencer. START raises en, cal_en and cal, runs the
// termination sweep once the replica and cal_ref are up, drops cal_en, waits for
// the centre tap to settle and runs offset calibration with the tap at 0 before
// mission, with the equaliser's adaptation in between when it is enabled. In
// mission a tracking run of the termination repeats every interval, held back
// while a margin scan runs. Every step has a time-out that aborts it,
// sets its flag and lets the sequence go on; power-down aborts everything.
module rx_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        power_down,
    input  logic        scan_request,
    input  logic [15:0] settle_units,
    input  logic [15:0] recal_units,
    input  logic        term_done,
    input  logic        offset_done,
    input  logic        scan_busy,
    input  logic        adapt_enable,
    input  logic        adapt_done,
    input  logic        adapt_scan_start,
    output logic        en,
    output logic        cal,
    output logic        cal_en,
    output logic        tap_zero,
    output logic        clear_flags,
    output logic        term_start_sweep,
    output logic        term_start_track,
    output logic        term_abort,
    output logic        offset_start,
    output logic        offset_abort,
    output logic        scan_start,
    output logic        scan_abort,
    output logic        adapt_start,
    output logic        adapt_abort,
    output logic [2:0]  state_code,
    output logic        trained,
    output logic [7:0]  recal_runs,
    output logic        term_timeout,
    output logic        offset_timeout,
    output logic        scan_timeout,
    output logic        adapt_timeout
);

    localparam int REFERENCE_WAIT  = 4096;
    localparam int TERM_TIMEOUT    = 65536;
    localparam int LONG_TIMEOUT    = 1 << 24;

    typedef enum logic [2:0] {
        IDLE     = 3'd0,
        TERM     = 3'd1,
        SETTLE   = 3'd2,
        OFFSET   = 3'd3,
        MISSION  = 3'd4,
        TRACK    = 3'd5,
        POWERED_DOWN = 3'd6,
        ADAPT    = 3'd7
    } state_t;

    state_t      state;
    logic [24:0] step_timer;
    logic [24:0] scan_timer;
    logic [9:0]  unit_timer;
    logic [15:0] units;
    logic        launched;
    logic        restart;
    logic        units_tick;
    logic        settle_reached;
    logic        recal_due;

    logic offset_over, offset_late, adapt_late;
    logic [2:0] status_state;

    assign restart     = start && !power_down;
    assign units_tick  = unit_timer == 10'd1023;
    assign offset_over = offset_done && step_timer != 25'd0;
    assign offset_late = !offset_over && step_timer == 25'(LONG_TIMEOUT - 1);
    assign adapt_late  = !adapt_done && step_timer == 25'(LONG_TIMEOUT - 1);

    // The unit compares are split at the byte and registered twice, and each holds only
    // in its own state, so a count left over from another state can never end a wait early.
    logic settle_counting, settle_high_above, settle_high_equal, settle_low_reached;
    logic recal_counting, recal_high_above, recal_high_equal, recal_low_reached;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle_counting    <= 1'b0;
            settle_high_above  <= 1'b0;
            settle_high_equal  <= 1'b0;
            settle_low_reached <= 1'b0;
            recal_counting     <= 1'b0;
            recal_high_above   <= 1'b0;
            recal_high_equal   <= 1'b0;
            recal_low_reached  <= 1'b0;
            settle_reached     <= 1'b0;
            recal_due          <= 1'b0;
        end else begin
            settle_counting    <= state == SETTLE;
            settle_high_above  <= units[15:8] > settle_units[15:8];
            settle_high_equal  <= units[15:8] == settle_units[15:8];
            settle_low_reached <= units[7:0] >= settle_units[7:0];
            recal_counting     <= state == MISSION && recal_units != 16'd0;
            recal_high_above   <= units[15:8] > recal_units[15:8];
            recal_high_equal   <= units[15:8] == recal_units[15:8];
            recal_low_reached  <= units[7:0] >= recal_units[7:0];

            settle_reached <= settle_counting && state == SETTLE
                              && (settle_high_above || (settle_high_equal && settle_low_reached));
            recal_due      <= recal_counting && state == MISSION
                              && (recal_high_above || (recal_high_equal && recal_low_reached));
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            step_timer       <= '0;
            unit_timer       <= '0;
            units            <= '0;
            launched         <= 1'b0;
            trained          <= 1'b0;
            recal_runs       <= '0;
            term_timeout     <= 1'b0;
            offset_timeout   <= 1'b0;
            adapt_timeout    <= 1'b0;
            clear_flags      <= 1'b0;
            term_start_sweep <= 1'b0;
            term_start_track <= 1'b0;
            term_abort       <= 1'b0;
            offset_start     <= 1'b0;
            offset_abort     <= 1'b0;
            adapt_start      <= 1'b0;
            adapt_abort      <= 1'b0;
        end else begin
            clear_flags      <= 1'b0;
            term_start_sweep <= 1'b0;
            term_start_track <= 1'b0;
            term_abort       <= 1'b0;
            offset_start     <= 1'b0;
            offset_abort     <= 1'b0;
            adapt_start      <= 1'b0;
            adapt_abort      <= 1'b0;

            if (power_down && state != POWERED_DOWN) begin
                state        <= POWERED_DOWN;
                trained      <= 1'b0;
                term_abort   <= 1'b1;
                offset_abort <= 1'b1;
                adapt_abort  <= 1'b1;
            end else if (restart || (state == POWERED_DOWN && !power_down)) begin
                // a new bring-up from any state
                state          <= TERM;
                step_timer     <= '0;
                launched       <= 1'b0;
                trained        <= 1'b0;
                recal_runs     <= '0;
                term_timeout   <= 1'b0;
                offset_timeout <= 1'b0;
                adapt_timeout  <= 1'b0;
                clear_flags    <= 1'b1;
                term_abort     <= 1'b1;
                offset_abort   <= 1'b1;
                adapt_abort    <= 1'b1;
            end else begin
                case (state)
                    TERM, TRACK: begin
                        step_timer <= step_timer + 25'd1;
                        if (step_timer == 25'(REFERENCE_WAIT - 1) && !launched) begin
                            launched         <= 1'b1;
                            term_start_sweep <= state == TERM;
                            term_start_track <= state == TRACK;
                        end
                        if (launched && term_done) begin
                            if (state == TRACK && recal_runs != 8'hFF)
                                recal_runs <= recal_runs + 8'd1;
                            step_timer <= '0;
                            unit_timer <= '0;
                            units      <= '0;
                            launched   <= 1'b0;
                            if (state == TERM)
                                state <= SETTLE;
                            else
                                state <= MISSION;
                        end else if (step_timer == 25'(TERM_TIMEOUT - 1)) begin
                            term_timeout <= 1'b1;
                            term_abort   <= 1'b1;
                            step_timer   <= '0;
                            unit_timer   <= '0;
                            units        <= '0;
                            launched     <= 1'b0;
                            if (state == TERM)
                                state <= SETTLE;
                            else
                                state <= MISSION;
                        end
                    end

                    // centre tap through the board capacitors
                    SETTLE: begin
                        unit_timer <= unit_timer + 10'd1;
                        if (units_tick)
                            units <= units + 16'd1;
                        if (settle_reached) begin
                            step_timer   <= '0;
                            offset_start <= 1'b1;
                            state        <= OFFSET;
                        end
                    end

                    OFFSET: begin
                        step_timer <= step_timer + 25'd1;
                        if (offset_over || offset_late) begin
                            offset_timeout <= offset_late;
                            offset_abort   <= offset_late;
                            step_timer <= '0;
                            unit_timer <= '0;
                            units      <= '0;
                            if (adapt_enable) begin
                                adapt_start <= 1'b1;
                                state       <= ADAPT;
                            end else begin
                                trained <= 1'b1;
                                state   <= MISSION;
                            end
                        end
                    end

                    ADAPT: begin
                        step_timer <= step_timer + 25'd1;
                        if (adapt_done || adapt_late) begin
                            adapt_timeout <= adapt_late;
                            adapt_abort   <= adapt_late;
                            trained    <= 1'b1;
                            unit_timer <= '0;
                            units      <= '0;
                            state      <= MISSION;
                        end
                    end

                    // recalibration interval, counted in units of 1024 cycles
                    MISSION: begin
                        unit_timer <= unit_timer + 10'd1;
                        if (units_tick && units != 16'hFFFF)
                            units <= units + 16'd1;
                        if (recal_due && !scan_busy) begin
                            step_timer <= '0;
                            launched   <= 1'b0;
                            state      <= TRACK;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    // margin scan, accepted in mission only
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            scan_timer   <= '0;
            scan_start   <= 1'b0;
            scan_abort   <= 1'b0;
            scan_timeout <= 1'b0;
        end else begin
            scan_start <= 1'b0;
            scan_abort <= 1'b0;
            if (state == MISSION && scan_request && !scan_busy && !scan_start && !restart && !power_down) begin
                scan_start   <= 1'b1;
                scan_timeout <= 1'b0;
                scan_timer   <= '0;
            end else if (adapt_scan_start) begin
                scan_timeout <= 1'b0;
                scan_timer   <= '0;
            end else if (scan_busy) begin
                if (restart || power_down) begin
                    scan_abort <= 1'b1;
                end else if (scan_timer == 25'(LONG_TIMEOUT - 1)) begin
                    scan_abort   <= 1'b1;
                    scan_timeout <= 1'b1;
                end else begin
                    scan_timer <= scan_timer + 25'd1;
                end
            end
        end
    end

    assign en         = state != IDLE && state != POWERED_DOWN;
    assign cal        = state == TERM || state == SETTLE || state == OFFSET;
    assign cal_en     = state == TERM || state == TRACK;
    assign tap_zero   = state == OFFSET;
    // The read port takes the state from a copy of its own, a cycle behind, because the
    // state flops fan out across the sequencer and the read path has little of the period left.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            status_state <= IDLE;
        else
            status_state <= state;
    end

    assign state_code = status_state;

endmodule
