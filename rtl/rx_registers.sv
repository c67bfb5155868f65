// ------------------------------------------------------------------
// rx_registers.sv  host register port
// ------------------------------------------------------------------
module rx_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        write,
    output logic [15:0] rdata,

    // control
    output logic        train_start,
    output logic        half,
    output logic        idle,
    output logic        prbs_clear,

    // status sources
    input  logic [3:0]  state,
    input  logic        trained,
    input  logic        failed,
    input  logic [2:0]  cause,
    input  logic        prbs_inverted,
    input  logic        word_valid,
    input  logic        dac_range,
    input  logic [4:0]  gdc,
    input  logic [2:0]  gdc2,
    input  logic [5:0]  dlev_code,
    input  logic        dlev_range,
    input  logic [5:0]  phase_code,
    input  logic [7:0]  phase_fraction,
    input  logic [5:0]  eye_height,
    input  logic        eye_range,
    input  logic [15:0] prbs_errors,
    input  logic [31:0] train_cycles,
    input  logic [15:0] frequency
);

    // ------------------------------------------------------------------ map
    localparam logic [3:0] CONTROL         = 4'h0;
    localparam logic [3:0] STATUS          = 4'h1;
    localparam logic [3:0] CTLE            = 4'h2;
    localparam logic [3:0] DLEV            = 4'h3;
    localparam logic [3:0] PHASE           = 4'h4;
    localparam logic [3:0] EYE             = 4'h5;
    localparam logic [3:0] PRBS_ERRORS     = 4'h6;
    localparam logic [3:0] TRAIN_CYCLES_LO = 4'h7;
    localparam logic [3:0] TRAIN_CYCLES_HI = 4'h8;
    localparam logic [3:0] FREQ            = 4'h9;

    logic        train;
    logic        control_write;
    logic [15:0] cycles_low;
    logic [15:0] cycles_high;

    assign control_write = write && addr == CONTROL;

    // ------------------------------------------------------------------ CONTROL
    // train starts on a 0 to 1 write, and prbs_clear is a pulse that reads 0
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            train       <= 1'b0;
            half        <= 1'b0;
            idle        <= 1'b0;
            train_start <= 1'b0;
            prbs_clear  <= 1'b0;
        end else begin
            train_start <= control_write && wdata[0] && !train;
            prbs_clear  <= control_write && wdata[3];
            if (control_write) begin
                train <= wdata[0];
                half  <= wdata[1];
                idle  <= wdata[2];
            end
        end

    // ------------------------------------------------------------------ read
    assign cycles_low  = train_cycles[15:0];
    assign cycles_high = train_cycles[31:16];

    always_comb
        case (addr)
            CONTROL:         rdata = {13'd0, idle, half, train};
            STATUS:          rdata = {4'd0, dac_range, word_valid, prbs_inverted, cause,
                                      failed, trained, state};
            CTLE:            rdata = {8'd0, gdc2, gdc};
            DLEV:            rdata = {9'd0, dlev_range, dlev_code};
            PHASE:           rdata = {phase_fraction, 2'd0, phase_code};
            EYE:             rdata = {9'd0, eye_range, eye_height};
            PRBS_ERRORS:     rdata = prbs_errors;
            TRAIN_CYCLES_LO: rdata = cycles_low;
            TRAIN_CYCLES_HI: rdata = cycles_high;
            FREQ:            rdata = frequency;
            default:         rdata = '0;
        endcase

endmodule
