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

    // host
    input  logic        train_start,
    input  logic        idle,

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
    output logic        fine,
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
    localparam int TIMER_WIDTH = $clog2(LONGEST);

    function automatic int longer(int first, int second);
        return (first > second) ? first : second;
    endfunction

    state_t      current;
    search_t     search;
    logic [TIMER_WIDTH-1:0] timer;
    logic        expired;
    logic        better;
    logic        cycles_carry;
    logic        pending;
    logic        checking;
    logic        any_locked;
    logic [4:0]  fine_gdc [4];
    logic [3:0]  fine_ok;
    logic [2:0]  fine_index;
    logic [4:0]  best_gdc;
    logic [2:0]  best_gdc2;
    logic [6:0]  best_metric;
    logic [6:0]  metric;
    logic        counting;
    logic        start;

    assign state  = current;
    assign metric = scan_range ? {scan_height, 1'b0} : {1'b0, scan_height};

    // fine steps around the coarse best (-2, -1, +1, +2), held while they are tried
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int i = 0; i < 4; i++)
                fine_gdc[i] <= '0;
            fine_ok <= '0;
        end else if (search != FINE) begin
            fine_gdc[0] <= best_gdc - 5'd2;
            fine_gdc[1] <= best_gdc - 5'd1;
            fine_gdc[2] <= best_gdc + 5'd1;
            fine_gdc[3] <= best_gdc + 5'd2;
            fine_ok     <= {best_gdc <= 5'd29, best_gdc <= 5'd30, best_gdc >= 5'd1, best_gdc >= 5'd2};
        end

    // ------------------------------------------------------------------ datapath enables
    // registered from the state, so each follows it a cycle late
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tracking    <= 1'b0;
            fine        <= 1'b0;
            prbs_enable <= 1'b0;
            valid       <= 1'b0;
            counting    <= 1'b0;
        end else begin
            case (current)
                SETTLE, ADAPT, LOCK, SCAN, NEXT, APPLY, RELOCK, PRBS, TRAINED, REACQUIRE:
                    tracking <= 1'b1;
                default:
                    tracking <= 1'b0;
            endcase
            case (current)
                WAKE, DETECT, SETTLE, ADAPT, LOCK, SCAN, NEXT, APPLY, RELOCK, PRBS:
                    counting <= 1'b1;
                default:
                    counting <= 1'b0;
            endcase
            fine        <= (current == SCAN) || (current == PRBS) || (current == TRAINED);
            prbs_enable <= (current == PRBS) || (current == TRAINED);
            valid       <= (current == TRAINED);
        end

    // ------------------------------------------------------------------ training cycles
    // two 16-bit halves with a registered carry
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            train_cycles <= '0;
            cycles_carry <= 1'b0;
        end else if (start) begin
            train_cycles <= '0;
            cycles_carry <= 1'b0;
        end else begin
            if (counting)
                train_cycles[15:0] <= train_cycles[15:0] + 1'b1;
            cycles_carry <= counting && train_cycles[15:0] == 16'hFFFF;
            if (cycles_carry)
                train_cycles[31:16] <= train_cycles[31:16] + 1'b1;
        end

    // compared ahead of the end of each scan, where scan_height is already final
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) better <= 1'b0;
        else        better <= metric > best_metric;

    // ------------------------------------------------------------------ state machine
    // Every transition loads the new step's length into the timer, which counts down to
    // 0 and then sets expired. expired is a register, so the state logic stays shallow.
    function automatic logic [TIMER_WIDTH-1:0] cycles(int count);
        return TIMER_WIDTH'(count - 1);
    endfunction

    assign start = (train_start || pending) && !idle && current != IDLE;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            current         <= OFF;
            search          <= COARSE;
            timer           <= '0;
            expired         <= 1'b0;
            pending         <= 1'b0;
            checking        <= 1'b0;
            any_locked      <= 1'b0;
            fine_index      <= '0;
            best_gdc        <= '0;
            best_gdc2       <= '0;
            best_metric     <= '0;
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
            clear_frequency <= 1'b0;
            dlev_load       <= 1'b0;
            lock_restart    <= 1'b0;
            scan_start      <= 1'b0;
            detect_start    <= 1'b0;
            prbs_restart    <= 1'b0;
            if (timer != '0)
                timer <= timer - 1'b1;
            expired <= (timer[TIMER_WIDTH-1:1] == '0);

            if (train_start)
                pending <= 1'b1;

            // idle first, then a new training, then the current step
            if (idle && current != IDLE) begin
                current <= IDLE;
                pd      <= 1'b1;
                if (current != TRAINED && current != RESUME && current != REACQUIRE)
                    trained <= 1'b0;

            end else if (start) begin
                current         <= WAKE;
                timer           <= cycles(T_WAKE);
                expired         <= 1'b0;
                pending         <= 1'b0;
                pd              <= 1'b0;
                search          <= COARSE;
                gdc             <= '0;
                gdc2            <= '0;
                best_gdc        <= '0;
                best_gdc2       <= '0;
                best_metric     <= '0;
                any_locked      <= 1'b0;
                trained         <= 1'b0;
                failed          <= 1'b0;
                cause           <= CAUSE_NONE;
                eye_height      <= '0;
                eye_range       <= 1'b0;
                clear_frequency <= 1'b1;
                dlev_load       <= 1'b1;

            end else begin
                case (current)

                    // ---------------------------------------------- start
                    OFF: ;

                    WAKE:
                        if (expired) begin
                            current      <= DETECT;
                            timer        <= cycles(DETECT_TIMEOUT);
                            expired      <= 1'b0;
                            detect_start <= 1'b1;
                        end

                    DETECT:
                        if (detect_finished && signal_present) begin
                            current         <= SETTLE;
                            timer           <= cycles(SETTLE_CYCLES);
                            expired         <= 1'b0;
                            clear_frequency <= 1'b1;
                            dlev_load       <= 1'b1;
                        end else if (detect_finished || expired) begin
                            current <= FAILED;
                            failed  <= 1'b1;
                            cause   <= CAUSE_NO_SIGNAL;
                        end

                    // ---------------------------------------------- one code pair
                    SETTLE:
                        if (expired) begin
                            current <= ADAPT;
                            timer   <= cycles(ADAPT_CYCLES);
                            expired <= 1'b0;
                        end

                    ADAPT:
                        if (expired) begin
                            current      <= LOCK;
                            timer        <= cycles(LOCK_TIMEOUT);
                            expired      <= 1'b0;
                            lock_restart <= 1'b1;
                        end

                    // a pair that never settles reads as a closed eye
                    LOCK:
                        if (lock_window_end && lock_settled) begin
                            current    <= SCAN;
                            timer      <= cycles(SCAN_TIMEOUT);
                            expired    <= 1'b0;
                            scan_start <= 1'b1;
                            any_locked <= 1'b1;
                        end else if (expired) begin
                            current <= NEXT;
                        end

                    SCAN:
                        if (scan_done || expired) begin
                            current <= NEXT;
                            if (scan_done && better) begin
                                best_metric <= metric;
                                best_gdc    <= gdc;
                                best_gdc2   <= gdc2;
                                eye_height  <= scan_height;
                                eye_range   <= scan_range;
                            end
                        end

                    // ---------------------------------------------- next code pair
                    NEXT:
                        case (search)
                            COARSE:
                                if (gdc <= 5'(31 - COARSE_STEP)) begin
                                    current         <= SETTLE;
                                    timer           <= cycles(SETTLE_CYCLES);
                                    expired         <= 1'b0;
                                    gdc             <= gdc + 5'(COARSE_STEP);
                                    clear_frequency <= 1'b1;
                                    dlev_load       <= 1'b1;
                                end else begin
                                    search     <= FINE;
                                    fine_index <= '0;
                                end

                            FINE:
                                if (fine_index == 3'd4) begin
                                    search          <= SHELF;
                                    current         <= SETTLE;
                                    timer           <= cycles(SETTLE_CYCLES);
                                    expired         <= 1'b0;
                                    gdc             <= best_gdc;
                                    gdc2            <= 3'd1;
                                    clear_frequency <= 1'b1;
                                    dlev_load       <= 1'b1;
                                end else begin
                                    fine_index <= fine_index + 1'b1;
                                    if (fine_ok[fine_index[1:0]]) begin
                                        current         <= SETTLE;
                                        timer           <= cycles(SETTLE_CYCLES);
                                        expired         <= 1'b0;
                                        gdc             <= fine_gdc[fine_index[1:0]];
                                        gdc2            <= '0;
                                        clear_frequency <= 1'b1;
                                        dlev_load       <= 1'b1;
                                    end
                                end

                            default:
                                if (gdc2 != 3'd7) begin
                                    current         <= SETTLE;
                                    timer           <= cycles(SETTLE_CYCLES);
                                    expired         <= 1'b0;
                                    gdc2            <= gdc2 + 1'b1;
                                    clear_frequency <= 1'b1;
                                    dlev_load       <= 1'b1;
                                end else if (!any_locked) begin
                                    current <= FAILED;
                                    failed  <= 1'b1;
                                    cause   <= CAUSE_NO_LOCK;
                                end else if (best_metric == '0) begin
                                    current <= FAILED;
                                    failed  <= 1'b1;
                                    cause   <= CAUSE_NO_EYE;
                                end else begin
                                    current         <= APPLY;
                                    timer           <= cycles(SETTLE_CYCLES + ADAPT_CYCLES);
                                    expired         <= 1'b0;
                                    gdc             <= best_gdc;
                                    gdc2            <= best_gdc2;
                                    clear_frequency <= 1'b1;
                                    dlev_load       <= 1'b1;
                                end
                        endcase

                    // ---------------------------------------------- best pair
                    APPLY:
                        if (expired) begin
                            current      <= RELOCK;
                            timer        <= cycles(LOCK_TIMEOUT);
                            expired      <= 1'b0;
                            lock_restart <= 1'b1;
                        end

                    RELOCK:
                        if (lock_window_end && lock_settled) begin
                            current      <= PRBS;
                            timer        <= cycles(PRBS_LOCK_TIMEOUT);
                            expired      <= 1'b0;
                            checking     <= 1'b0;
                            prbs_restart <= 1'b1;
                        end else if (expired) begin
                            current <= FAILED;
                            failed  <= 1'b1;
                            cause   <= CAUSE_NO_LOCK;
                        end

                    // wait for the checker's lock, then a fixed count of clean words
                    PRBS:
                        if (!checking) begin
                            if (prbs_locked && prbs_density_ok) begin
                                checking <= 1'b1;
                                timer    <= cycles(PRBS_WORDS);
                                expired  <= 1'b0;
                            end else if (expired) begin
                                current <= FAILED;
                                failed  <= 1'b1;
                                cause   <= CAUSE_PRBS;
                            end
                        end else if (prbs_word_error || !prbs_locked || !prbs_density_ok) begin
                            current <= FAILED;
                            failed  <= 1'b1;
                            cause   <= CAUSE_PRBS;
                        end else if (expired) begin
                            current <= TRAINED;
                            trained <= 1'b1;
                        end

                    // ---------------------------------------------- tracking and idle
                    TRAINED: ;

                    FAILED: ;

                    IDLE:
                        if (!idle) begin
                            if (trained) begin
                                current <= RESUME;
                                timer   <= cycles(T_WAKE);
                                expired <= 1'b0;
                                pd      <= 1'b0;
                            end else begin
                                current <= OFF;
                            end
                        end

                    RESUME:
                        if (expired) begin
                            current      <= REACQUIRE;
                            timer        <= cycles(LOCK_TIMEOUT);
                            expired      <= 1'b0;
                            lock_restart <= 1'b1;
                        end

                    REACQUIRE:
                        if (lock_window_end && lock_settled) begin
                            current      <= TRAINED;
                            prbs_restart <= 1'b1;
                        end else if (expired) begin
                            current <= FAILED;
                            trained <= 1'b0;
                            failed  <= 1'b1;
                            cause   <= CAUSE_NO_LOCK;
                        end

                    default: ;
                endcase
            end
        end

endmodule
