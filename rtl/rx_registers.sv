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
    output logic        train_start_next,
    output logic        half,
    output logic        half_next,
    output logic        idle,
    output logic        idle_next,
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
    logic        port_write;
    logic [3:0]  port_addr;
    logic [3:0]  port_data;
    logic        control_write;
    logic [15:0] cycles_low;
    logic [15:0] cycles_high;
    logic [15:0] selected;

    // ------------------------------------------------------------------ port
    // Every host input is registered as it arrives. A write acts at the next edge, and the
    // read multiplexer takes the registered address, so the port inputs see flip-flops only.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            port_write <= 1'b0;
            port_addr  <= '0;
            port_data  <= '0;
        end else begin
            port_write <= write;
            port_addr  <= addr;
            port_data  <= wdata[3:0];
        end

    // the CONTROL outputs as they will stand after the next edge
    assign control_write    = port_write && port_addr == CONTROL;
    assign train_start_next = control_write && port_data[0] && !train;
    assign half_next        = control_write ? port_data[1] : half;
    assign idle_next        = control_write ? port_data[2] : idle;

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
            train_start <= train_start_next;
            prbs_clear  <= control_write && port_data[3];
            half <= half_next;
            idle <= idle_next;
            if (control_write)
                train <= port_data[0];
        end

    // ------------------------------------------------------------------ read
    assign cycles_low  = train_cycles[15:0];
    assign cycles_high = train_cycles[31:16];

    always_comb
        case (port_addr)
            CONTROL:         selected = {13'd0, idle, half, train};
            STATUS:          selected = {4'd0, dac_range, word_valid, prbs_inverted, cause,
                                         failed, trained, state};
            CTLE:            selected = {8'd0, gdc2, gdc};
            DLEV:            selected = {9'd0, dlev_range, dlev_code};
            PHASE:           selected = {phase_fraction, 2'd0, phase_code};
            EYE:             selected = {9'd0, eye_range, eye_height};
            PRBS_ERRORS:     selected = prbs_errors;
            TRAIN_CYCLES_LO: selected = cycles_low;
            TRAIN_CYCLES_HI: selected = cycles_high;
            FREQ:            selected = frequency;
            default:         selected = '0;
        endcase

    // rdata holds the register addressed two cycles before, as it stood in the cycle before
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rdata <= '0;
        else        rdata <= selected;

endmodule
