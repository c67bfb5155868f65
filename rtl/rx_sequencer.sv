// ------------------------------------------------------------------
// rx_sequencer.sv  training, tracking and idle sequencer
// ------------------------------------------------------------------
module rx_sequencer #(
    parameter int T_WAKE            = 250,
    parameter int DETECT_TIMEOUT    = 128,
    parameter int SETTLE_CYCLES     = 64,
    parameter int ADAPT_CYCLES      = 128,
    parameter int LOCK_TIMEOUT      = 2048,
    parameter int SCAN_TIMEOUT      = 1024,
    parameter int PRBS_LOCK_TIMEOUT = 1024,
    parameter int PRBS_WORDS        = 2048
) (
    input  logic        clk,
    input  logic        rst_n,

    // host, and the CONTROL outputs as they will stand after the next edge
    input  logic        train_start,
    input  logic        train_start_next,
    input  logic        idle,
    input  logic        idle_next,
    input  logic        half_next,

    // detect, loop, scan and PRBS results
    input  logic        detect_finished,
    input  logic        signal_present,
    input  logic        lock_window_end,
    input  logic        lock_settled,
    input  logic        scan_done,
    input  logic [5:0]  scan_height,
    input  logic        scan_range,
    input  logic        prbs_locked,
    input  logic        prbs_density_ok,
    input  logic        prbs_word_error,

    // analog controls
    output logic        pd,
    output logic [4:0]  gdc,
    output logic [2:0]  gdc2,

    // datapath controls
    output logic        tracking,
    output logic        gear,
    output logic        clear_frequency,
    output logic        dlev_load,
    output logic        lock_restart,
    output logic        scan_start,
    output logic        detect_start,
    output logic        prbs_restart,
    output logic        prbs_enable,
    output logic        valid,

    // status
    output logic [3:0]  state,
    output logic        trained,
    output logic        failed,
    output logic [2:0]  cause,
    output logic [5:0]  eye_height,
    output logic        eye_range,
    output logic [31:0] train_cycles
);

    // ------------------------------------------------------------------ states and causes
    typedef enum logic [3:0] {
        OFF       = 4'd0,
        WAKE      = 4'd1,
        DETECT    = 4'd2,
        SETTLE    = 4'd3,
        ADAPT     = 4'd4,
        LOCK      = 4'd5,
        SCAN      = 4'd6,
        NEXT      = 4'd7,
        APPLY     = 4'd8,
        RELOCK    = 4'd9,
        PRBS      = 4'd10,
        TRAINED   = 4'd11,
        FAILED    = 4'd12,
        IDLE      = 4'd13,
        RESUME    = 4'd14,
        REACQUIRE = 4'd15
    } state_t;

    localparam logic [2:0] CAUSE_NONE      = 3'd0;
    localparam logic [2:0] CAUSE_NO_SIGNAL = 3'd1;
    localparam logic [2:0] CAUSE_NO_LOCK   = 3'd2;
    localparam logic [2:0] CAUSE_NO_EYE    = 3'd3;
    localparam logic [2:0] CAUSE_PRBS      = 3'd4;

    typedef enum logic [1:0] {
        COARSE = 2'd0,
        FINE   = 2'd1,
        SHELF  = 2'd2
    } search_t;

    localparam int COARSE_STEP = 3;
    localparam int LONGEST     = longer(longer(longer(T_WAKE, DETECT_TIMEOUT),
                                               longer(SETTLE_CYCLES + ADAPT_CYCLES, LOCK_TIMEOUT)),
                                        longer(longer(SCAN_TIMEOUT, PRBS_LOCK_TIMEOUT),
                                               longer(PRBS_WORDS, 2)));
    localparam int TIMER_LOW   = 4;
    localparam int TIMER_WIDTH = longer($clog2(LONGEST), TIMER_LOW + 1);

    // Longest training: every pair runs to its lock and scan time-outs, then the best pair
    // relocks and passes its PRBS check at the last cycle. The count has a bit to spare.
    localparam int PAIRS         = (31 / COARSE_STEP + 1) + 4 + 7;
    localparam int PAIR_LONGEST  = SETTLE_CYCLES + ADAPT_CYCLES + LOCK_TIMEOUT + SCAN_TIMEOUT + 4;
    localparam int TRAIN_LONGEST = T_WAKE + DETECT_TIMEOUT + PAIRS * PAIR_LONGEST
                                 + SETTLE_CYCLES + ADAPT_CYCLES + LOCK_TIMEOUT
                                 + PRBS_LOCK_TIMEOUT + PRBS_WORDS + 16;
    localparam int PART_WIDTH    = 6;
    localparam int PARTS         = shorter(($clog2(TRAIN_LONGEST) + PART_WIDTH) / PART_WIDTH,
                                           32 / PART_WIDTH);

    function automatic int longer(int first, int second);
        return (first > second) ? first : second;
    endfunction

    function automatic int shorter(int first, int second);
        return (first < second) ? first : second;
    endfunction

    // The timer counts down in a 4-bit low part and a high part that takes its borrow at
    // the same edge, with flags for a low and a high part above zero that are set a cycle
    // ahead.
    typedef struct packed {
        logic                               high_left;
        logic                               low_left;
        logic [TIMER_WIDTH-TIMER_LOW-1:0]   high;
        logic [TIMER_LOW-1:0]               low;
    } timer_t;

    // ------------------------------------------------------------------ steps
    // The sequencer runs one-hot, with a flag for each state, two for applying the best pair
    // (settling, then adapting) and two for the PRBS check (waiting for the checker's lock,
    // then counting clean words), so that every transition is a few gates deep. STATUS reads
    // the state's code.
    typedef struct packed {
        logic off;
        logic wake;
        logic detect;
        logic settle;
        logic adapt;
        logic lock;
        logic scan;
        logic next;
        logic apply;
        logic apply_adapt;
        logic relock;
        logic prbs_lock;
        logic prbs_words;
        logic trained;
        logic failed;
        logic idle;
        logic resume;
        logic reacquire;
    } steps_t;

    localparam int     TIMER_BITS = $bits(timer_t);
    localparam steps_t RESET_STEP = steps_t'(1 << ($bits(steps_t) - 1));

    steps_t      current;
    steps_t      upcoming;
    search_t     search;
    timer_t      timer;
    logic        expired;
    logic        better;
    logic        pending;
    logic        any_locked;
    logic [4:0]  fine_gdc [4];
    logic [3:0]  fine_ok;
    logic [4:0]  fine_index;
    logic [4:0]  best_gdc;
    logic [2:0]  best_gdc2;
    logic [6:0]  best_metric;
    logic        eye_found;
    logic [6:0]  metric;
    logic        counting;

    assign metric = scan_range ? {scan_height, 1'b0} : {1'b0, scan_height};

    // STATUS reads a code register kept beside the flags
    /* verilator lint_off UNUSEDSIGNAL */
    function automatic logic [3:0] code_of(steps_t steps);
        return (steps.wake        ? WAKE      : OFF) | (steps.detect     ? DETECT    : OFF)
             | (steps.settle      ? SETTLE    : OFF) | (steps.adapt      ? ADAPT     : OFF)
             | (steps.lock        ? LOCK      : OFF) | (steps.scan       ? SCAN      : OFF)
             | (steps.next        ? NEXT      : OFF) | (steps.apply      ? APPLY     : OFF)
             | (steps.apply_adapt ? APPLY     : OFF)
             | (steps.relock      ? RELOCK    : OFF) | (steps.prbs_lock  ? PRBS      : OFF)
             | (steps.prbs_words  ? PRBS      : OFF) | (steps.trained    ? TRAINED   : OFF)
             | (steps.failed      ? FAILED    : OFF) | (steps.idle       ? IDLE      : OFF)
             | (steps.resume      ? RESUME    : OFF) | (steps.reacquire  ? REACQUIRE : OFF);
    endfunction
    /* verilator lint_on UNUSEDSIGNAL */

    // ------------------------------------------------------------------ conditions
    // Idle first, then a new training, then the current step. go_idle and start reach
    // most registers, so they are registered from the values that their sources will take.
    logic go_idle, start, stepping;
    logic pending_next;
    logic lock_found, detect_pass, detect_fail, prbs_ready, prbs_bad;
    logic coarse, fine_search, shelf;
    logic coarse_more, fine_done, shelf_more;
    logic next_settle, next_apply, next_no_lock, next_no_eye, next_leaves;

    assign pending_next = !start && (pending || train_start);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            go_idle <= 1'b0;
            start   <= 1'b0;
        end else begin
            go_idle <= idle_next && !upcoming.idle;
            start   <= (train_start_next || pending_next) && !idle_next && !upcoming.idle;
        end

    assign stepping = !go_idle && !start;

    assign lock_found  = lock_window_end && lock_settled;
    assign detect_pass = detect_finished && signal_present;
    assign detect_fail = !detect_pass && (detect_finished || expired);
    assign prbs_ready  = prbs_locked && prbs_density_ok;
    assign prbs_bad    = prbs_word_error || !prbs_locked || !prbs_density_ok;

    // The next code pair: coarse gDC steps, fine gDC steps, then the gDC2 shelf. gDC, gDC2
    // and the search change only at a new training or as the sequencer leaves NEXT, but for
    // the move from the coarse to the fine search, which changes none of the flags below. So
    // the flags are registered and are never stale in NEXT. The fine index also changes
    // within NEXT and is kept one-hot, so that its last step is one bit.
    logic shelf_last;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            coarse_more <= 1'b1;
            shelf_more  <= 1'b0;
            shelf_last  <= 1'b0;
        end else begin
            coarse_more <= gdc <= 5'(31 - COARSE_STEP);
            shelf_more  <= shelf && gdc2 != 3'd7;
            shelf_last  <= shelf && gdc2 == 3'd7;
        end

    assign coarse       = search == COARSE;
    assign fine_search  = search == FINE;
    assign shelf        = !coarse && !fine_search;
    assign fine_done    = fine_index[4];
    assign next_settle  = (coarse && coarse_more) || (fine_search && (fine_done || fine_ok[0]))
                       || shelf_more;
    assign next_apply   = shelf_last && any_locked && eye_found;
    assign next_no_lock = shelf_last && !any_locked;
    assign next_no_eye  = shelf_last && any_locked && !eye_found;
    assign next_leaves  = next_settle || shelf_last;

    // Fine steps around the coarse best (-2, -1, +1, +2). They shift down as they are
    // tried, so the step in hand is always the first and no index selects it. A shift in a
    // cycle that idle or a new training takes over does no harm, because the steps are
    // loaded again before the fine search comes back.
    logic fine_step;

    assign fine_step = current.next && fine_search && !fine_done;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int i = 0; i < 4; i++)
                fine_gdc[i] <= '0;
            fine_ok <= '0;
        end else if (!fine_search) begin
            fine_gdc[0] <= best_gdc - 5'd2;
            fine_gdc[1] <= best_gdc - 5'd1;
            fine_gdc[2] <= best_gdc + 5'd1;
            fine_gdc[3] <= best_gdc + 5'd2;
            fine_ok     <= {best_gdc <= 5'd29, best_gdc <= 5'd30, best_gdc >= 5'd1, best_gdc >= 5'd2};
        end else if (fine_step) begin
            for (int i = 0; i < 3; i++)
                fine_gdc[i] <= fine_gdc[i + 1];
            fine_ok <= {1'b0, fine_ok[3:1]};
        end

    // ------------------------------------------------------------------ datapath enables
    // Registered from the state, so each follows it a cycle late. The loop's gear is the
    // tracking gear in the threshold search, the PRBS check and the trained state, but at
    // half speed only in the last two. It takes the rate that CONTROL.half will hold, so it
    // always agrees with the rate register beside it.
    logic checking;

    assign checking = current.prbs_lock || current.prbs_words || current.trained;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tracking    <= 1'b0;
            gear        <= 1'b0;
            prbs_enable <= 1'b0;
            valid       <= 1'b0;
            counting    <= 1'b0;
        end else begin
            tracking    <= !(current.off || current.wake || current.detect || current.failed
                           || current.idle || current.resume);
            counting    <= !(current.off || current.trained || current.failed || current.idle
                           || current.resume || current.reacquire);
            gear        <= checking || (current.scan && !half_next);
            prbs_enable <= checking;
            valid       <= current.trained;
        end

    // ------------------------------------------------------------------ training cycles
    // 6-bit parts, each taking a registered carry from the part below, so a part can lag
    // its true value for a cycle after the part below wraps
    logic [PART_WIDTH-1:0] cycle_parts [PARTS];
    logic [PARTS-1:1]      cycle_carries;
    logic [PARTS-1:0]      cycle_steps;

    assign cycle_steps = {cycle_carries, counting};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int part = 0; part < PARTS; part++)
                cycle_parts[part] <= '0;
            cycle_carries <= '0;
        end else if (start) begin
            for (int part = 0; part < PARTS; part++)
                cycle_parts[part] <= '0;
            cycle_carries <= '0;
        end else begin
            for (int part = 0; part < PARTS; part++) begin
                if (cycle_steps[part])
                    cycle_parts[part] <= cycle_parts[part] + 1'b1;
                if (part < PARTS - 1)
                    cycle_carries[part + 1] <= cycle_steps[part] && cycle_parts[part] == '1;
            end
        end

    always_comb begin
        train_cycles = '0;
        for (int part = 0; part < PARTS; part++)
            train_cycles[part * PART_WIDTH +: PART_WIDTH] = cycle_parts[part];
    end

    // compared ahead of the end of each scan, where scan_height is already final
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) better <= 1'b0;
        else        better <= metric > best_metric;

    // ------------------------------------------------------------------ step timer
    // The timer counts down to 0 and then sets expired, a register, so the state logic stays
    // shallow. A step of L cycles loads L - 4 at the end of its fourth cycle and expired is
    // held at 0 in its first four cycles, so the step lasts exactly L cycles as if L - 1 had
    // been loaded as it began. In between, its length is looked up in two registered steps,
    // first the kind of step from the state and then the length from the kind. A state
    // that does not time out never reads the timer, so every cycle in one counts as a
    // change of state, and so does an expired count, which always leaves a timed state.
    function automatic logic [TIMER_BITS-1:0] cycles(int count);
        logic [TIMER_WIDTH-1:0] value;
        value = TIMER_WIDTH'(count - 1);
        return {value[TIMER_WIDTH-1:TIMER_LOW] != '0, value[TIMER_LOW-1:0] != '0, value};
    endfunction

    if (shorter(shorter(shorter(T_WAKE, DETECT_TIMEOUT), shorter(SETTLE_CYCLES, ADAPT_CYCLES)),
                shorter(shorter(LOCK_TIMEOUT, SCAN_TIMEOUT), shorter(PRBS_LOCK_TIMEOUT, PRBS_WORDS)))
        < 5) begin : length_check
        $error("rx_sequencer needs every step to last at least 5 cycles");
    end

    // kinds of step, by length
    localparam logic [2:0] WAKING    = 3'd0;
    localparam logic [2:0] DETECTING = 3'd1;
    localparam logic [2:0] SETTLING  = 3'd2;
    localparam logic [2:0] ADAPTING  = 3'd3;
    localparam logic [2:0] LOCKING   = 3'd4;
    localparam logic [2:0] SCANNING  = 3'd5;
    localparam logic [2:0] SYNCING   = 3'd6;
    localparam logic [2:0] CHECKING  = 3'd7;

    logic                  changing;
    logic [2:0]            since;
    logic                  untimed;
    logic [2:0]            kind;
    logic [2:0]            step_kind;
    logic [TIMER_BITS-1:0] step_length;

    assign untimed  = current.off || current.next || current.trained || current.failed || current.idle;
    assign changing = start || expired || untimed || (current.detect && detect_finished)
                   || ((current.lock || current.relock || current.reacquire) && lock_found)
                   || (current.scan && scan_done) || (current.prbs_lock && prbs_ready)
                   || (current.prbs_words && prbs_bad);

    // the kind's bits, each set by the steps of four of the kinds
    assign kind[0] = current.detect || current.adapt || current.apply_adapt || current.scan
                  || current.prbs_words;
    assign kind[1] = current.settle || current.apply || current.adapt || current.apply_adapt
                  || current.prbs_lock || current.prbs_words;
    assign kind[2] = current.lock || current.relock || current.reacquire || current.scan
                  || current.prbs_lock || current.prbs_words;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            since       <= '0;
            step_kind   <= WAKING;
            step_length <= '0;
            timer       <= '0;
            expired     <= 1'b0;
        end else begin
            since     <= {since[1:0], changing};
            step_kind <= kind;
            case (step_kind)
                WAKING:    step_length <= cycles(T_WAKE - 3);
                DETECTING: step_length <= cycles(DETECT_TIMEOUT - 3);
                SETTLING:  step_length <= cycles(SETTLE_CYCLES - 3);
                ADAPTING:  step_length <= cycles(ADAPT_CYCLES - 3);
                LOCKING:   step_length <= cycles(LOCK_TIMEOUT - 3);
                SCANNING:  step_length <= cycles(SCAN_TIMEOUT - 3);
                SYNCING:   step_length <= cycles(PRBS_LOCK_TIMEOUT - 3);
                CHECKING:  step_length <= cycles(PRBS_WORDS - 3);
            endcase
            if (since[2]) begin
                timer   <= step_length;
                expired <= 1'b0;
            end else begin
                if (timer.low_left) begin
                    timer.low      <= timer.low - 1'b1;
                    timer.low_left <= timer.low != 1;
                end else if (timer.high_left) begin
                    timer.low       <= '1;
                    timer.low_left  <= 1'b1;
                    timer.high      <= timer.high - 1'b1;
                    timer.high_left <= timer.high != 1;
                end
                expired <= !changing && since[1:0] == '0
                        && !timer.high_left && timer.low[TIMER_LOW-1:1] == '0;
            end
        end

    // ------------------------------------------------------------------ next state
    assign upcoming.off        = stepping && (current.off || (current.idle && !idle && !trained));
    assign upcoming.wake       = start || (stepping && current.wake && !expired);
    assign upcoming.detect     = stepping && ((current.detect && !detect_pass && !detect_fail)
                                           || (current.wake && expired));
    assign upcoming.settle     = stepping && ((current.settle && !expired)
                                           || (current.detect && detect_pass)
                                           || (current.next && next_settle));
    assign upcoming.adapt      = stepping && ((current.adapt && !expired) || (current.settle && expired));
    assign upcoming.lock       = stepping && ((current.lock && !lock_found && !expired)
                                           || (current.adapt && expired));
    assign upcoming.scan       = stepping && ((current.scan && !scan_done && !expired)
                                           || (current.lock && lock_found));
    assign upcoming.next       = stepping && ((current.next && !next_leaves)
                                           || (current.lock && !lock_found && expired)
                                           || (current.scan && (scan_done || expired)));
    assign upcoming.apply      = stepping && ((current.apply && !expired) || (current.next && next_apply));
    assign upcoming.apply_adapt = stepping && ((current.apply_adapt && !expired)
                                            || (current.apply && expired));
    assign upcoming.relock     = stepping && ((current.relock && !lock_found && !expired)
                                           || (current.apply_adapt && expired));
    assign upcoming.prbs_lock  = stepping && ((current.prbs_lock && !prbs_ready && !expired)
                                           || (current.relock && lock_found));
    assign upcoming.prbs_words = stepping && ((current.prbs_words && !prbs_bad && !expired)
                                           || (current.prbs_lock && prbs_ready));
    assign upcoming.trained    = stepping && (current.trained
                                           || (current.prbs_words && !prbs_bad && expired)
                                           || (current.reacquire && lock_found));
    assign upcoming.failed     = stepping && (current.failed || (current.detect && detect_fail)
                                           || (current.next && (next_no_lock || next_no_eye))
                                           || (current.relock && !lock_found && expired)
                                           || (current.prbs_lock && !prbs_ready && expired)
                                           || (current.prbs_words && prbs_bad)
                                           || (current.reacquire && !lock_found && expired));
    assign upcoming.idle       = go_idle || (stepping && current.idle && idle);
    assign upcoming.resume     = stepping && ((current.resume && !expired)
                                           || (current.idle && !idle && trained));
    assign upcoming.reacquire  = stepping && ((current.reacquire && !lock_found && !expired)
                                           || (current.resume && expired));

    // ------------------------------------------------------------------ state machine
    // the failures, one at most in any cycle
    logic no_signal, no_lock, no_eye, bad_prbs;

    assign no_signal = current.detect && detect_fail;
    assign no_lock   = (current.next && next_no_lock)
                    || ((current.relock || current.reacquire) && !lock_found && expired);
    assign no_eye    = current.next && next_no_eye;
    assign bad_prbs  = (current.prbs_lock && !prbs_ready && expired)
                    || (current.prbs_words && prbs_bad);

    logic scan_better;
    logic next_step;

    assign scan_better = stepping && current.scan && scan_done && better;
    assign next_step   = stepping && current.next;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            current         <= RESET_STEP;
            state           <= OFF;
            search          <= COARSE;
            pending         <= 1'b0;
            any_locked      <= 1'b0;
            fine_index      <= 5'b00001;
            best_gdc        <= '0;
            best_gdc2       <= '0;
            best_metric     <= '0;
            eye_found       <= 1'b0;
            pd              <= 1'b1;
            gdc             <= '0;
            gdc2            <= '0;
            clear_frequency <= 1'b0;
            dlev_load       <= 1'b0;
            lock_restart    <= 1'b0;
            scan_start      <= 1'b0;
            detect_start    <= 1'b0;
            prbs_restart    <= 1'b0;
            trained         <= 1'b0;
            failed          <= 1'b0;
            cause           <= CAUSE_NONE;
            eye_height      <= '0;
            eye_range       <= 1'b0;
        end else begin
            current         <= upcoming;
            state           <= code_of(upcoming);
            pending         <= pending_next;
            clear_frequency <= start || (stepping && ((current.detect && detect_pass)
                                                   || (current.next && (next_settle || next_apply))));
            dlev_load       <= start || (stepping && ((current.detect && detect_pass)
                                                   || (current.next && (next_settle || next_apply))));
            lock_restart    <= stepping && expired && (current.adapt || current.apply_adapt || current.resume);
            scan_start      <= stepping && current.lock && lock_found;
            detect_start    <= stepping && current.wake && expired;
            prbs_restart    <= stepping && lock_found && (current.relock || current.reacquire);

            if (go_idle) begin
                pd <= 1'b1;
                if (!current.trained && !current.resume && !current.reacquire)
                    trained <= 1'b0;

            end else if (start) begin
                pd          <= 1'b0;
                search      <= COARSE;
                gdc         <= '0;
                gdc2        <= '0;
                best_gdc    <= '0;
                best_gdc2   <= '0;
                best_metric <= '0;
                eye_found   <= 1'b0;
                any_locked  <= 1'b0;
                trained     <= 1'b0;
                failed      <= 1'b0;
                cause       <= CAUSE_NONE;
                eye_height  <= '0;
                eye_range   <= 1'b0;

            end else begin
                // ---------------------------------------------- pairs and results
                if (current.lock && lock_found)
                    any_locked <= 1'b1;

                if (scan_better) begin
                    best_metric <= metric;
                    eye_found   <= 1'b1;
                    best_gdc    <= gdc;
                    best_gdc2   <= gdc2;
                    eye_height  <= scan_height;
                    eye_range   <= scan_range;
                end

                if (next_step) begin
                    if (coarse) begin
                        if (coarse_more) begin
                            gdc <= gdc + 5'(COARSE_STEP);
                        end else begin
                            search     <= FINE;
                            fine_index <= 5'b00001;
                        end
                    end else if (fine_search) begin
                        if (fine_done) begin
                            search <= SHELF;
                            gdc    <= best_gdc;
                            gdc2   <= 3'd1;
                        end else begin
                            fine_index <= {fine_index[3:0], 1'b0};
                            if (fine_ok[0]) begin
                                gdc  <= fine_gdc[0];
                                gdc2 <= '0;
                            end
                        end
                    end else if (gdc2 != 3'd7) begin
                        gdc2 <= gdc2 + 1'b1;
                    end else if (next_apply) begin
                        gdc  <= best_gdc;
                        gdc2 <= best_gdc2;
                    end
                end

                // ---------------------------------------------- tracking and idle
                if (current.idle && !idle && trained)
                    pd <= 1'b0;

                if (current.prbs_words && !prbs_bad && expired)
                    trained <= 1'b1;
                else if (current.reacquire && !lock_found && expired)
                    trained <= 1'b0;

                // ---------------------------------------------- failures
                if (no_signal || no_lock || no_eye || bad_prbs) begin
                    failed <= 1'b1;
                    cause  <= ({3{no_signal}} & CAUSE_NO_SIGNAL) | ({3{no_lock}} & CAUSE_NO_LOCK)
                            | ({3{no_eye}} & CAUSE_NO_EYE) | ({3{bad_prbs}} & CAUSE_PRBS);
                end
            end
        end

endmodule
