// ------------------------------------------------------------------
// rx_slot_schedule.sv  error slicer time-sharing and DAC register
// ------------------------------------------------------------------
module rx_slot_schedule #(
    parameter int         SLOT_CYCLES   = 35,
    parameter int         DISCARD_WORDS = 3,
    parameter int         SCAN_STEPS    = 6,
    parameter logic [5:0] DETECT_CODE   = 6'd7,
    parameter logic [5:0] RESET_CODE    = 6'd32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start_scan,
    input  logic       start_detect,
    input  logic [5:0] dlev_code,
    input  logic       dlev_range,
    input  logic [5:0] scan_code,
    input  logic       scan_range,
    output logic [5:0] dac,
    output logic       dac_range,
    output logic       dlev_word,
    output logic       scan_word,
    output logic       detect_word,
    output logic       slot_end,
    output logic       done
);

    // ------------------------------------------------------------------ slot kinds
    localparam logic [1:0] DLEV   = 2'd0;
    localparam logic [1:0] SCAN   = 2'd1;
    localparam logic [1:0] DETECT = 2'd2;

    localparam int LAST_SCAN_SLOT = 2 * SCAN_STEPS - 1;

    logic       detecting;
    logic       leading;
    logic [3:0] slot;
    logic [5:0] position;
    logic       busy;
    logic       odd_slot;
    logic [1:0] kind;
    logic [1:0] select;
    logic [1:0] select_next;
    logic       last_slot;

    // scan slots are even and dLev slots odd, so every scan slot is followed by a dLev slot
    assign odd_slot  = slot[0];
    assign kind      = detecting ? DETECT : (odd_slot ? DLEV : SCAN);
    assign last_slot = detecting || slot == 4'(LAST_SCAN_SLOT);

    // ------------------------------------------------------------------ word flags
    // position counts the words in the input register, and the DAC moves on to the next
    // slot's threshold with the last word of a slot, whose samples were taken before.
    // The flags are registered from the state the next word will see, because the vote
    // enable sits in front of the phase register.
    logic next_running;
    logic next_kept;
    logic next_end;
    logic penultimate;

    // penultimate marks the cycle in which position reaches SLOT_CYCLES - 2 while the slot
    // runs, a cycle ahead, so the DAC's select needs no compare
    assign next_running = busy && !leading && !slot_end;
    assign next_kept    = next_running && position >= 6'(DISCARD_WORDS - 1);
    assign next_end     = penultimate;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dlev_word   <= 1'b1;
            scan_word   <= 1'b0;
            detect_word <= 1'b0;
            slot_end    <= 1'b0;
            done        <= 1'b0;
        end else if (start_scan || start_detect) begin
            dlev_word   <= 1'b1;
            scan_word   <= 1'b0;
            detect_word <= 1'b0;
            slot_end    <= 1'b0;
            done        <= 1'b0;
        end else begin
            dlev_word   <= !busy || (slot_end && last_slot) || (next_kept && kind == DLEV);
            scan_word   <= next_kept && kind == SCAN;
            detect_word <= next_kept && kind == DETECT;
            slot_end    <= next_end;
            done        <= next_end && last_slot;
        end

    // ------------------------------------------------------------------ sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy        <= 1'b0;
            detecting   <= 1'b0;
            leading     <= 1'b0;
            slot        <= '0;
            position    <= '0;
            penultimate <= 1'b0;
        end else if (start_scan || start_detect) begin
            busy        <= 1'b1;
            detecting   <= start_detect;
            leading     <= 1'b1;
            slot        <= '0;
            position    <= '0;
            penultimate <= 1'b0;
        end else if (busy) begin
            penultimate <= next_running && position == 6'(SLOT_CYCLES - 3);
            if (leading) begin
                leading <= 1'b0;
            end else if (slot_end) begin
                position <= '0;
                slot     <= slot + 1'b1;
                busy     <= !last_slot;
            end else begin
                position <= position + 1'b1;
            end
        end

    // ------------------------------------------------------------------ DAC
    always_comb
        if (start_detect)
            select_next = DETECT;
        else if (start_scan)
            select_next = SCAN;
        else if (penultimate)
            select_next = (last_slot || !odd_slot) ? DLEV : SCAN;
        else if (!busy)
            select_next = DLEV;
        else
            select_next = select;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            select    <= DLEV;
            dac       <= RESET_CODE;
            dac_range <= 1'b0;
        end else begin
            select <= select_next;
            case (select_next)
                SCAN:    {dac_range, dac} <= {scan_range, scan_code};
                DETECT:  {dac_range, dac} <= {1'b0, DETECT_CODE};
                default: {dac_range, dac} <= {dlev_range, dlev_code};
            endcase
        end

endmodule
