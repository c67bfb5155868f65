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
    (* keep *) logic [7:0] vote_data;
    (* keep *) logic [3:0] vote_error;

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

    // The phase detector gets its own copy of the word, without reset for a shorter
    // clock-to-output, because it sits in front of the phase register and the shared
    // copy carries a large load. Nothing it feeds leaves reset before it is loaded.
    always_ff @(posedge clk_div) begin
        vote_data  <= dout;
        vote_error <= eout;
    end

    // ------------------------------------------------------------------ nets
    logic        train_start, idle, prbs_clear;
    logic        tracking, fine, fine_gear, clear_frequency, dlev_load, lock_restart;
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

    logic        early, late, vote_early, vote_late;
    logic [5:0]  code;
    logic [7:0]  fraction;
    logic signed [KI_SHIFT-1:0] frequency;
    logic        lock_settled, lock_window_end;

    logic [5:0]  dlev_code;
    logic        dlev_range;
    logic [3:0]  even_bits;

    logic        prbs_locked, prbs_inverted, prbs_density_ok, prbs_word_error;
    logic [15:0] prbs_errors;

    logic [15:0] sel_next;
    logic        si_next, sq_next;

    assign even_bits = {data[6], data[4], data[2], data[0]};

    // ------------------------------------------------------------------ host registers
    rx_registers registers (
        .clk            (clk_div),
        .rst_n          (rst_sync_n),
        .addr           (reg_addr),
        .wdata          (reg_wdata),
        .write          (reg_write),
        .rdata          (reg_rdata),
        .train_start    (train_start),
        .half           (half),
        .idle           (idle),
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
        .train_start     (train_start),
        .idle            (idle),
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
        .fine            (fine),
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
    rx_phase_detect phase_detect (
        .clk   (clk_div),
        .rst_n (rst_sync_n),
        .data  (vote_data),
        .error (vote_error),
        .early (early),
        .late  (late)
    );

    // At half speed the tracking gear starts with the PRBS check. Used from the threshold
    // search on, it led the model lane to a pair that then failed the check.
    assign fine_gear = half ? prbs_enable : fine;

    assign vote_early = early && tracking && dlev_word;
    assign vote_late  = late && tracking && dlev_word;

    rx_loop_filter #(
        .KI_SHIFT (KI_SHIFT)
    ) loop_filter (
        .clk             (clk_div),
        .rst_n           (rst_sync_n),
        .run             (tracking),
        .early           (vote_early),
        .late            (vote_late),
        .half            (half),
        .fine            (fine_gear),
        .clear_frequency (clear_frequency),
        .code            (code),
        .fraction        (fraction),
        .frequency       (frequency)
    );

    rx_lock_detect #(
        .WINDOW (LOCK_WINDOW)
    ) lock_detect (
        .clk        (clk_div),
        .rst_n      (rst_sync_n),
        .restart    (lock_restart),
        .early      (vote_early),
        .late       (vote_late),
        .settled    (lock_settled),
        .window_end (lock_window_end)
    );

    rx_pi_decode pi_decode (
        .code (code),
        .sel  (sel_next),
        .si   (si_next),
        .sq   (sq_next)
    );

    always_ff @(posedge clk_div or negedge rst_sync_n)
        if (!rst_sync_n) begin
            sel <= '1;
            si  <= 1'b0;
            sq  <= 1'b0;
        end else begin
            sel <= sel_next;
            si  <= si_next;
            sq  <= sq_next;
        end

    // ------------------------------------------------------------------ data level
    rx_dlev #(
        .START (DLEV_START)
    ) dlev (
        .clk     (clk_div),
        .rst_n   (rst_sync_n),
        .load    (dlev_load),
        .half    (half),
        .fine    (fine_gear),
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
