// Control logic of the receiver lane. clk_core is clk_word divided by two here,
// both resets assert at once and release on their own clock, and every code pin
// is driven from a flop one core cycle behind the register or loop that owns it.
module rx_ctrl (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [7:0]  data,
    input  logic [3:0]  mon,
    input  logic        cmp_q,
    output logic        clk_core,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        en,
    output logic        cal,
    output logic        cal_en,
    output logic        cmp_swap,
    output logic        cmp_clk,
    output logic [1:0]  force_sel,
    output logic [4:0]  term_code,
    output logic [2:0]  boost,
    output logic [4:0]  tap,
    output logic [4:0]  trim_ep,
    output logic [4:0]  trim_en,
    output logic [4:0]  trim_op,
    output logic [4:0]  trim_on,
    output logic [4:0]  trim_mon,
    output logic [6:0]  mon_code,
    output logic        h1sign,
    output logic        mon_range,
    output logic [15:0] word,
    output logic [7:0]  word_mon
);

    logic [1:0] word_reset_sync, core_reset_sync;
    logic       rst_word_n, rst_core_n;
    logic       core_low;

    // register values
    logic [4:0]  reg_term, reg_tap, reg_trim_ep, reg_trim_en, reg_trim_op, reg_trim_on, reg_trim_mon;
    logic [2:0]  reg_boost;
    logic [6:0]  reg_mon_code, reg_mon_zero, reg_mon_zero_x2;
    logic        reg_h1sign, reg_mon_range, scan_force;
    logic [15:0] settle_units, recal_units;
    logic [12:0] offset_samples_div8, scan_samples_div8;

    // strobes and status
    logic        start, scan_request, power_down, errors_clear, code_write;
    logic        seq_en, seq_cal, seq_cal_en, tap_zero, clear_flags;
    logic [2:0]  state_code;
    logic        trained;
    logic [7:0]  recal_runs;
    logic        term_timeout, offset_timeout, scan_timeout;

    logic        term_start_sweep, term_start_track, term_abort;
    logic        term_busy, term_done, term_swap, term_clock, term_fail, recal_stuck;
    logic [4:0]  term_work, term_result;
    logic [5:0]  trip_a, trip_b;

    logic        offset_start, offset_abort, offset_busy, offset_done;
    logic [1:0]  offset_group, offset_force;
    logic [6:0]  offset_code;
    logic        load_ep, load_en, load_op, load_on, load_mon, load_mon_x2;
    logic [4:0]  value_even, value_odd;
    logic [6:0]  value_mon;
    logic [5:0]  offset_fail, offset_retry;

    logic        scan_start, scan_abort, scan_busy, scan_finished, scan_invalid;
    logic [6:0]  scan_code;
    logic        scan_h1sign, scan_x2;
    logic [6:0]  edge_one_upper, edge_one_lower, edge_zero_upper, edge_zero_lower;
    logic [3:0]  edge_not_found;

    logic        prbs_lock;
    logic [15:0] prbs_errors;

    logic        adapt_enable, adapt_start, adapt_abort, adapt_busy, adapt_done, adapt_timeout;
    logic        adapt_scan_start, adapt_force_x2;
    logic [2:0]  adapt_boost, found_boost;
    logic [4:0]  adapt_tap, found_tap;
    logic        adapt_finished, adapt_closed, adapt_gave_up, adapt_reversed;
    logic [3:0]  adapt_steps;
    logic        seq_scan_start;

    // resets assert asynchronously and release on their own clock
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n)
            word_reset_sync <= '0;
        else
            word_reset_sync <= {word_reset_sync[0], 1'b1};
    end
    assign rst_word_n = word_reset_sync[1];

    // The gearbox takes its phase from a complementary twin of the divider, so the
    // clock net never fans out to data pins and synthesis cannot merge the two. The
    // divider toggles from the twin too, since feeding it back from its own output
    // hangs the inverter on a leaf of clk_core's tree, whose latency grows with the
    // logic and takes the path past a clk_word period.
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            clk_core <= 1'b0;
            core_low <= 1'b1;
        end else begin
            clk_core <= core_low;
            core_low <= !core_low;
        end
    end

    always_ff @(posedge clk_core or negedge rst_n) begin
        if (!rst_n)
            core_reset_sync <= '0;
        else
            core_reset_sync <= {core_reset_sync[0], 1'b1};
    end
    assign rst_core_n = core_reset_sync[1];

    gearbox gearbox (
        .clk_word  (clk_word),
        .rst_word_n(rst_word_n),
        .clk_core  (clk_core),
        .rst_core_n(rst_core_n),
        .core_high (!core_low),
        .data      (data),
        .mon       (mon),
        .word      (word),
        .word_mon  (word_mon)
    );

    rx_regs regs (
        .clk                (clk_core),
        .rst_n              (rst_core_n),
        .addr               (reg_addr),
        .wdata              (reg_wdata),
        .we                 (reg_we),
        .rdata              (reg_rdata),
        .start              (start),
        .scan_request       (scan_request),
        .power_down         (power_down),
        .errors_clear       (errors_clear),
        .code_write         (code_write),
        .term_load          (term_done),
        .term_value         (term_result),
        .load_ep            (load_ep),
        .load_en            (load_en),
        .load_op            (load_op),
        .load_on            (load_on),
        .load_mon           (load_mon),
        .load_mon_x2        (load_mon_x2),
        .value_even         (value_even),
        .value_odd          (value_odd),
        .value_mon          (value_mon),
        .adapt_load         (adapt_done),
        .adapt_boost        (found_boost),
        .adapt_tap          (found_tap),
        .state_code         (state_code),
        .trained            (trained),
        .scan_busy          (scan_busy),
        .scan_done          (scan_finished),
        .prbs_lock          (prbs_lock),
        .recal_runs         (recal_runs),
        .term_fail          (term_fail),
        .offset_fail        (offset_fail),
        .offset_retry       (offset_retry),
        .term_timeout       (term_timeout),
        .offset_timeout     (offset_timeout),
        .scan_timeout       (scan_timeout),
        .recal_stuck        (recal_stuck),
        .scan_invalid       (scan_invalid),
        .scan_x2            (scan_x2),
        .trip_a             (trip_a),
        .trip_b             (trip_b),
        .edge_one_upper     (edge_one_upper),
        .edge_one_lower     (edge_one_lower),
        .edge_zero_upper    (edge_zero_upper),
        .edge_zero_lower    (edge_zero_lower),
        .edge_not_found     (edge_not_found),
        .prbs_errors        (prbs_errors),
        .adapt_steps        (adapt_steps),
        .adapt_finished     (adapt_finished),
        .adapt_closed       (adapt_closed),
        .adapt_gave_up      (adapt_gave_up),
        .adapt_reversed     (adapt_reversed),
        .adapt_timeout      (adapt_timeout),
        .term               (reg_term),
        .boost              (reg_boost),
        .tap                (reg_tap),
        .trim_ep            (reg_trim_ep),
        .trim_en            (reg_trim_en),
        .trim_op            (reg_trim_op),
        .trim_on            (reg_trim_on),
        .trim_mon           (reg_trim_mon),
        .mon_code           (reg_mon_code),
        .h1sign             (reg_h1sign),
        .mon_zero           (reg_mon_zero),
        .mon_zero_x2        (reg_mon_zero_x2),
        .mon_range          (reg_mon_range),
        .scan_force         (scan_force),
        .adapt_enable       (adapt_enable),
        .settle_units       (settle_units),
        .recal_units        (recal_units),
        .offset_samples_div8(offset_samples_div8),
        .scan_samples_div8  (scan_samples_div8)
    );

    rx_seq sequencer (
        .clk             (clk_core),
        .rst_n           (rst_core_n),
        .start           (start),
        .power_down      (power_down),
        .scan_request    (scan_request),
        .settle_units    (settle_units),
        .recal_units     (recal_units),
        .term_done       (term_done),
        .offset_done     (offset_done),
        .scan_busy       (scan_busy),
        .adapt_enable    (adapt_enable),
        .adapt_done      (adapt_done),
        .adapt_scan_start(adapt_scan_start),
        .en              (seq_en),
        .cal             (seq_cal),
        .cal_en          (seq_cal_en),
        .tap_zero        (tap_zero),
        .clear_flags     (clear_flags),
        .term_start_sweep(term_start_sweep),
        .term_start_track(term_start_track),
        .term_abort      (term_abort),
        .offset_start    (offset_start),
        .offset_abort    (offset_abort),
        .scan_start      (seq_scan_start),
        .scan_abort      (scan_abort),
        .adapt_start     (adapt_start),
        .adapt_abort     (adapt_abort),
        .state_code      (state_code),
        .trained         (trained),
        .recal_runs      (recal_runs),
        .term_timeout    (term_timeout),
        .offset_timeout  (offset_timeout),
        .scan_timeout    (scan_timeout),
        .adapt_timeout   (adapt_timeout)
    );

    term_cal termination (
        .clk         (clk_core),
        .rst_n       (rst_core_n),
        .clear       (clear_flags),
        .start_sweep (term_start_sweep),
        .start_track (term_start_track),
        .abort       (term_abort),
        .present_code(reg_term),
        .cmp_q       (cmp_q),
        .busy        (term_busy),
        .done        (term_done),
        .code        (term_work),
        .cmp_swap    (term_swap),
        .cmp_clk     (term_clock),
        .result      (term_result),
        .trip_a      (trip_a),
        .trip_b      (trip_b),
        .fail        (term_fail),
        .stuck       (recal_stuck)
    );

    offset_cal offsets (
        .clk         (clk_core),
        .rst_n       (rst_core_n),
        .clear       (clear_flags),
        .start       (offset_start),
        .abort       (offset_abort),
        .word        (word),
        .word_mon    (word_mon),
        .samples_div8(offset_samples_div8),
        .busy        (offset_busy),
        .done        (offset_done),
        .group       (offset_group),
        .sweep_code  (offset_code),
        .force_sel   (offset_force),
        .load_ep     (load_ep),
        .load_en     (load_en),
        .load_op     (load_op),
        .load_on     (load_on),
        .load_mon    (load_mon),
        .load_mon_x2 (load_mon_x2),
        .value_even  (value_even),
        .value_odd   (value_odd),
        .value_mon   (value_mon),
        .fail        (offset_fail),
        .retry       (offset_retry)
    );

    margin_scan scan (
        .clk            (clk_core),
        .rst_n          (rst_core_n),
        .start          (scan_start),
        .abort          (scan_abort),
        .restart        (code_write),
        .word           (word),
        .word_mon       (word_mon),
        .mon_zero       (reg_mon_zero),
        .mon_zero_x2    (reg_mon_zero_x2),
        .force_range    (adapt_busy ? adapt_force_x2 : scan_force),
        .forced_x2      (adapt_busy || reg_mon_range),
        .samples_div8   (scan_samples_div8),
        .locked         (prbs_lock),
        .busy           (scan_busy),
        .finished       (scan_finished),
        .invalid        (scan_invalid),
        .mon_code       (scan_code),
        .h1sign         (scan_h1sign),
        .range_x2       (scan_x2),
        .edge_one_upper (edge_one_upper),
        .edge_one_lower (edge_one_lower),
        .edge_zero_upper(edge_zero_upper),
        .edge_zero_lower(edge_zero_lower),
        .not_found      (edge_not_found)
    );

    // the adaptation runs its scans through the same margin scan
    assign scan_start = seq_scan_start || adapt_scan_start;

    adapt adaptation (
        .clk            (clk_core),
        .rst_n          (rst_core_n),
        .clear          (clear_flags),
        .start          (adapt_start),
        .abort          (adapt_abort),
        .start_boost    (reg_boost),
        .scan_busy      (scan_busy),
        .scan_invalid   (scan_invalid),
        .scan_x2        (scan_x2),
        .not_found      (edge_not_found),
        .mon_zero       (reg_mon_zero),
        .mon_zero_x2    (reg_mon_zero_x2),
        .edge_one_upper (edge_one_upper),
        .edge_one_lower (edge_one_lower),
        .edge_zero_upper(edge_zero_upper),
        .edge_zero_lower(edge_zero_lower),
        .scan_start     (adapt_scan_start),
        .force_x2       (adapt_force_x2),
        .busy           (adapt_busy),
        .done           (adapt_done),
        .boost          (adapt_boost),
        .tap            (adapt_tap),
        .found_boost    (found_boost),
        .found_tap      (found_tap),
        .finished       (adapt_finished),
        .closed         (adapt_closed),
        .gave_up        (adapt_gave_up),
        .reversed       (adapt_reversed),
        .steps          (adapt_steps)
    );

    prbs7_check prbs (
        .clk   (clk_core),
        .rst_n (rst_core_n),
        .word  (word),
        .clear (errors_clear),
        .lock  (prbs_lock),
        .errors(prbs_errors)
    );

    // pins, each from a flop
    always_ff @(posedge clk_core or negedge rst_core_n) begin
        if (!rst_core_n) begin
            en        <= 1'b0;
            cal       <= 1'b0;
            cal_en    <= 1'b0;
            cmp_swap  <= 1'b0;
            cmp_clk   <= 1'b0;
            force_sel <= 2'b00;
            term_code <= 5'd16;
            boost     <= 3'd0;
            tap       <= 5'd0;
            trim_ep   <= 5'd16;
            trim_en   <= 5'd16;
            trim_op   <= 5'd16;
            trim_on   <= 5'd16;
            trim_mon  <= 5'd16;
            mon_code  <= 7'd64;
            h1sign    <= 1'b1;
            mon_range <= 1'b0;
        end else begin
            en        <= seq_en;
            cal       <= seq_cal;
            cal_en    <= seq_cal_en;
            cmp_swap  <= term_busy && term_swap;
            cmp_clk   <= term_busy && term_clock;
            force_sel <= offset_busy ? offset_force : 2'b00;
            term_code <= term_busy ? term_work : reg_term;
            boost     <= adapt_busy ? adapt_boost : reg_boost;
            tap       <= tap_zero ? 5'd0 : adapt_busy ? adapt_tap : reg_tap;

            trim_ep  <= (offset_busy && offset_group == 2'd0) ? offset_code[4:0] : reg_trim_ep;
            trim_op  <= (offset_busy && offset_group == 2'd0) ? offset_code[4:0] : reg_trim_op;
            trim_en  <= (offset_busy && offset_group == 2'd1) ? offset_code[4:0] : reg_trim_en;
            trim_on  <= (offset_busy && offset_group == 2'd1) ? offset_code[4:0] : reg_trim_on;
            trim_mon <= (offset_busy && offset_group[1]) ? 5'd16 : reg_trim_mon;

            // offset groups 2 and 3 sweep the monitor at x1 and at x2
            if (scan_busy) begin
                mon_code  <= scan_code;
                mon_range <= scan_x2;
            end else if (offset_busy && offset_group[1]) begin
                mon_code  <= offset_code;
                mon_range <= offset_group[0];
            end else begin
                mon_code  <= reg_mon_code;
                mon_range <= reg_mon_range;
            end
            h1sign <= scan_busy ? scan_h1sign : reg_h1sign;
        end
    end

endmodule
