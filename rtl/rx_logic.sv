// ------------------------------------------------------------------
// rx_logic.sv  receive-lane logic top
// ------------------------------------------------------------------
module rx_logic #(
    parameter int T_WAKE            = 250,
    parameter int DETECT_TIMEOUT    = 128,
    parameter int SETTLE_CYCLES     = 64,
    parameter int ADAPT_CYCLES      = 128,
    parameter int LOCK_WINDOW       = 128,
    parameter int LOCK_TIMEOUT      = 2048,
    parameter int SCAN_TIMEOUT      = 1024,
    parameter int PRBS_LOCK_TIMEOUT = 1024,
    parameter int PRBS_WORDS        = 2048,
    parameter int KI_SHIFT          = 7
) (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic [7:0]  dout,
    input  logic [3:0]  eout,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic        pd,
    output logic        half,
    output logic [4:0]  gdc,
    output logic [2:0]  gdc2,
    output logic [5:0]  dac,
    output logic        dac_range,
    output logic [15:0] sel,
    output logic        si,
    output logic        sq,
    output logic [15:0] word,
    output logic        word_valid,
    output logic        word_clk
);

    localparam logic [5:0] DLEV_START = 6'd32;

    // ------------------------------------------------------------------ reset and inputs
    logic       rst_sync_n;
    logic [7:0] data;
    logic [3:0] error;

    rx_reset_sync reset_sync (
        .clk        (clk_div),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // launched on the falling edge, captured on the rising edge
    always_ff @(posedge clk_div or negedge rst_sync_n)
        if (!rst_sync_n) begin
            data  <= '0;
            error <= '0;
        end else begin
            data  <= dout;
            error <= eout;
        end

    // ------------------------------------------------------------------ nets
    logic        train_start, train_start_next, idle, idle_next, prbs_clear, half_next;
    logic        tracking, gear, clear_frequency, dlev_load, lock_restart;
    logic        scan_start, detect_start, prbs_restart, prbs_enable, valid;
    logic [3:0]  state;
    logic        trained, failed;
    logic [2:0]  cause;
    logic [5:0]  eye_height;
    logic        eye_range;
    logic [31:0] train_cycles;

    logic        dlev_word, scan_word, detect_word, slot_end, scan_done;
    logic        detect_finished, signal_present;
    logic [5:0]  trial, scan_height;
    logic        trial_range, height_range;

    logic        early, late;
    logic        vote_early, vote_late, vote_enable, voted_early, voted_late;
    logic        lock_enable, lock_early, lock_late;
    logic        loop_run, loop_half, loop_fine, loop_fine_full, loop_clear;
    logic [5:0]  code;
    logic [7:0]  fraction;
    logic signed [KI_SHIFT-1:0] frequency;
    logic        lock_settled, lock_window_end;

    logic [5:0]  dlev_code;
    logic        dlev_range;
    logic [3:0]  even_bits;

    logic        prbs_locked, prbs_inverted, prbs_density_ok, prbs_word_error;
    logic [15:0] prbs_errors;

    assign even_bits = {data[6], data[4], data[2], data[0]};

    // ------------------------------------------------------------------ host registers
    rx_registers registers (
        .clk            (clk_div),
        .rst_n          (rst_sync_n),
        .addr           (reg_addr),
        .wdata          (reg_wdata),
        .write          (reg_write),
        .rdata          (reg_rdata),
        .train_start      (train_start),
        .train_start_next (train_start_next),
        .half             (half),
        .half_next        (half_next),
        .idle             (idle),
        .idle_next        (idle_next),
        .prbs_clear     (prbs_clear),
        .state          (state),
        .trained        (trained),
        .failed         (failed),
        .cause          (cause),
        .prbs_inverted  (prbs_inverted),
        .word_valid     (word_valid),
        .dac_range      (dac_range),
        .gdc            (gdc),
        .gdc2           (gdc2),
        .dlev_code      (dlev_code),
        .dlev_range     (dlev_range),
        .phase_code     (code),
        .phase_fraction (fraction),
        .eye_height     (eye_height),
        .eye_range      (eye_range),
        .prbs_errors    (prbs_errors),
        .train_cycles   (train_cycles),
        .frequency      (16'(frequency))
    );

    // ------------------------------------------------------------------ sequencer
    rx_sequencer #(
        .T_WAKE            (T_WAKE),
        .DETECT_TIMEOUT    (DETECT_TIMEOUT),
        .SETTLE_CYCLES     (SETTLE_CYCLES),
        .ADAPT_CYCLES      (ADAPT_CYCLES),
        .LOCK_TIMEOUT      (LOCK_TIMEOUT),
        .SCAN_TIMEOUT      (SCAN_TIMEOUT),
        .PRBS_LOCK_TIMEOUT (PRBS_LOCK_TIMEOUT),
        .PRBS_WORDS        (PRBS_WORDS)
    ) sequencer (
        .clk             (clk_div),
        .rst_n           (rst_sync_n),
        .train_start      (train_start),
        .train_start_next (train_start_next),
        .idle             (idle),
        .idle_next        (idle_next),
        .half_next        (half_next),
        .detect_finished (detect_finished),
        .signal_present  (signal_present),
        .lock_window_end (lock_window_end),
        .lock_settled    (lock_settled),
        .scan_done       (scan_done),
        .scan_height     (scan_height),
        .scan_range      (height_range),
        .prbs_locked     (prbs_locked),
        .prbs_density_ok (prbs_density_ok),
        .prbs_word_error (prbs_word_error),
        .pd              (pd),
        .gdc             (gdc),
        .gdc2            (gdc2),
        .tracking        (tracking),
        .gear            (gear),
        .clear_frequency (clear_frequency),
        .dlev_load       (dlev_load),
        .lock_restart    (lock_restart),
        .scan_start      (scan_start),
        .detect_start    (detect_start),
        .prbs_restart    (prbs_restart),
        .prbs_enable     (prbs_enable),
        .valid           (valid),
        .state           (state),
        .trained         (trained),
        .failed          (failed),
        .cause           (cause),
        .eye_height      (eye_height),
        .eye_range       (eye_range),
        .train_cycles    (train_cycles)
    );

    // ------------------------------------------------------------------ error slicer slots
    rx_slot_schedule #(
        .RESET_CODE (DLEV_START)
    ) slots (
        .clk          (clk_div),
        .rst_n        (rst_sync_n),
        .start_scan   (scan_start),
        .start_detect (detect_start),
        .dlev_code    (dlev_code),
        .dlev_range   (dlev_range),
        .scan_code    (trial),
        .scan_range   (trial_range),
        .dac          (dac),
        .dac_range    (dac_range),
        .dlev_word    (dlev_word),
        .scan_word    (scan_word),
        .detect_word  (detect_word),
        .slot_end     (slot_end),
        .done         (scan_done)
    );

    rx_signal_detect signal_detect (
        .clk      (clk_div),
        .rst_n    (rst_sync_n),
        .start    (detect_start),
        .word     (detect_word),
        .last     (detect_word && slot_end),
        .data     (data),
        .error    (error),
        .finished (detect_finished),
        .present  (signal_present)
    );

    rx_eye_search eye_search (
        .clk          (clk_div),
        .rst_n        (rst_sync_n),
        .start        (scan_start),
        .start_range  (dlev_range),
        .word         (scan_word),
        .last         (scan_word && slot_end),
        .decided      (even_bits),
        .error        (error),
        .trial        (trial),
        .range        (trial_range),
        .height       (scan_height),
        .height_range (height_range)
    );

    // ------------------------------------------------------------------ timing loop
    // The phase detector captures its own copy of the word, because it sits in front of the
    // phase register and the shared copy carries a large load.
    rx_phase_detect phase_detect (
        .clk   (clk_div),
        .data  (dout),
        .error (eout),
        .early (early),
        .late  (late)
    );

    // The vote is registered, and the loop filter's controls with it, so the whole filter
    // runs a cycle behind the word. It forms the lines of every candidate step and loads
    // them with the phase, so a word still reaches sel, si and sq at the second edge. The
    // vote and its enable (tracking, in a dLev word) are registered apart and joined after
    // the register, which keeps the phase detector's path to the register short. The lock
    // detector's enable also drops the vote taken in the cycle of its restart.
    always_ff @(posedge clk_div or negedge rst_sync_n)
        if (!rst_sync_n) begin
            vote_early     <= 1'b0;
            vote_late      <= 1'b0;
            vote_enable    <= 1'b0;
            lock_enable    <= 1'b0;
            loop_run       <= 1'b0;
            loop_half      <= 1'b0;
            loop_fine      <= 1'b0;
            loop_fine_full <= 1'b0;
            loop_clear     <= 1'b0;
        end else begin
            vote_early     <= early;
            vote_late      <= late;
            vote_enable    <= tracking && dlev_word;
            lock_enable    <= tracking && dlev_word && !lock_restart;
            loop_run       <= tracking;
            loop_half      <= half;
            loop_fine      <= gear;
            loop_fine_full <= gear && !half;
            loop_clear     <= clear_frequency;
        end

    assign voted_early = vote_early && vote_enable;
    assign voted_late  = vote_late && vote_enable;
    assign lock_early  = vote_early && lock_enable;
    assign lock_late   = vote_late && lock_enable;

    rx_loop_filter #(
        .KI_SHIFT (KI_SHIFT)
    ) loop_filter (
        .clk             (clk_div),
        .rst_n           (rst_sync_n),
        .run             (loop_run),
        .early           (voted_early),
        .late            (voted_late),
        .half            (loop_half),
        .fine            (loop_fine),
        .fine_full       (loop_fine_full),
        .clear_frequency (loop_clear),
        .code            (code),
        .fraction        (fraction),
        .frequency       (frequency),
        .sel             (sel),
        .si              (si),
        .sq              (sq)
    );

    rx_lock_detect #(
        .WINDOW (LOCK_WINDOW)
    ) lock_detect (
        .clk        (clk_div),
        .rst_n      (rst_sync_n),
        .restart    (lock_restart),
        .early      (lock_early),
        .late       (lock_late),
        .settled    (lock_settled),
        .window_end (lock_window_end)
    );

    // ------------------------------------------------------------------ data level
    rx_dlev #(
        .START (DLEV_START)
    ) dlev (
        .clk     (clk_div),
        .rst_n   (rst_sync_n),
        .load    (dlev_load),
        .half    (half),
        .fine    (gear),
        .enable  (tracking && dlev_word),
        .decided (even_bits),
        .error   (error),
        .code    (dlev_code),
        .range   (dlev_range)
    );

    // ------------------------------------------------------------------ data out
    rx_prbs_check prbs_check (
        .clk        (clk_div),
        .rst_n      (rst_sync_n),
        .enable     (prbs_enable),
        .restart    (prbs_restart || prbs_clear),
        .data       (data),
        .locked     (prbs_locked),
        .inverted   (prbs_inverted),
        .density_ok (prbs_density_ok),
        .word_error (prbs_word_error),
        .errors     (prbs_errors)
    );

    rx_gearbox gearbox (
        .clk        (clk_div),
        .rst_n      (rst_sync_n),
        .data       (data),
        .valid      (valid),
        .word       (word),
        .word_valid (word_valid),
        .word_clk   (word_clk)
    );

endmodule
