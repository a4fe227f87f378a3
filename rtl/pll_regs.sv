// APB register block and the trim table, in the reference domain.
// Reads are registered in the setup phase, so pready is always high, and unaligned addresses
// read zero. A write of an illegal N is refused with pslverr and flagged, and a write that changes
// N, or a write of CTRL's recalibrate bit, restarts the sequence. A CTRL write that changes the
// manual band's enable, or the band while it is enabled, has the sequencer acquire again. The
// trim table and the read data, most of the block's flops, are clocked only by their own accesses
// through clock gates, so that they draw nothing in power-down or while the loop runs.
module pll_regs (
    input  logic        clk,
    input  logic        rst_n,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // control
    output logic        enable,
    output logic        recal_on_loss,
    output logic        manual_band_en,
    output logic [2:0]  manual_band,
    output logic        manual_trim_en,
    output logic [4:0]  manual_trim,
    output logic [2:0]  load,
    output logic        restart,
    output logic        band_written,
    output logic        bypass_request,

    // trim table lookup
    input  logic [2:0]  lookup_band,
    output logic [4:0]  lookup_trim,

    // status
    input  logic        lock,
    input  logic        loss_event,
    input  logic        cal_fail,
    input  logic [2:0]  state_code,
    input  logic [2:0]  band,
    input  logic [4:0]  trim,
    input  logic [7:0]  cal_count,
    input  logic        band_step,
    input  logic        ref_lost,
    input  logic        ring_on,
    input  logic        bypass,
    input  logic        pd,
    output logic        loss_sticky,
    output logic        divide_error,
    output logic        ref_loss_sticky
);

    `include "pll_trim_defaults.svh"

    localparam int ENTRIES = 40;

    // register addresses, in bytes
    localparam logic [5:0] CTRL   = 6'h00;
    localparam logic [5:0] DIVIDE = 6'h01;
    localparam logic [5:0] STATUS = 6'h02;
    localparam logic [5:0] CAL    = 6'h03;
    localparam logic [5:0] TABLE  = 6'h10;

    logic [4:0]             divide;
    logic [5:0]             word;
    logic                   aligned;
    logic                   write;
    logic                   divide_legal;
    logic                   divide_write;
    logic [5:0]             entry;
    logic                   entry_valid;
    logic [ENTRIES-1:0][4:0] table_q;
    logic [31:0]            read_data;
    logic [5:0]             lookup_entry;
    logic                   ref_lost_meta;
    logic                   ref_lost_sync;
    logic                   step_sticky;
    logic                   table_write;
    logic                   clk_table;
    logic                   read_setup;
    logic                   clk_read;

    // entry 8 * (N / 2 - 4) + band
    function automatic logic [5:0] table_index(input logic [2:0] half_n, input logic [2:0] b);
        return {half_n - 3'd4, b};
    endfunction

    assign word         = paddr[7:2];
    assign aligned      = paddr[1:0] == 2'b00;
    assign write        = psel && penable && pwrite && aligned;
    assign divide_legal = (pwdata[31:5] == '0) && !pwdata[0] && (pwdata[4:0] >= 5'd8) && (pwdata[4:0] <= 5'd16);
    assign divide_write = write && (word == DIVIDE);
    assign entry        = word - TABLE;
    assign entry_valid  = (word >= TABLE) && (entry < 6'(ENTRIES));
    assign table_write  = write && entry_valid;
    assign read_setup   = psel && !penable;

    assign pready  = 1'b1;
    assign pslverr = divide_write && !divide_legal;

    // counter load, N / 2 - 1
    assign load = divide[3:1] - 3'd1;

    // lookup
    assign lookup_entry = table_index(divide[3:1], lookup_band);
    assign lookup_trim  = table_q[lookup_entry];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable         <= 1'b1;
            recal_on_loss  <= 1'b0;
            manual_band_en <= 1'b0;
            manual_band    <= '0;
            manual_trim_en <= 1'b0;
            manual_trim    <= '0;
            divide         <= 5'd16;
            restart        <= 1'b0;
            band_written   <= 1'b0;
            bypass_request <= 1'b0;
            loss_sticky    <= 1'b0;
            divide_error   <= 1'b0;
            ref_lost_meta  <= 1'b0;
            ref_lost_sync  <= 1'b0;
            ref_loss_sticky <= 1'b0;
            step_sticky    <= 1'b0;
        end else begin
            restart      <= 1'b0;
            band_written <= 1'b0;

            if (write && word == CTRL) begin
                enable         <= pwdata[0];
                recal_on_loss  <= pwdata[1];
                manual_band_en <= pwdata[2];
                manual_trim_en <= pwdata[3];
                manual_band    <= pwdata[6:4];
                manual_trim    <= pwdata[12:8];
                restart        <= pwdata[7];
                bypass_request <= pwdata[13];
                band_written   <= (pwdata[2] != manual_band_en) || (pwdata[2] && pwdata[6:4] != manual_band);
            end

            if (divide_write) begin
                if (divide_legal) begin
                    divide  <= pwdata[4:0];
                    restart <= pwdata[4:0] != divide;
                end else begin
                    divide_error <= 1'b1;
                end
            end

            if (write && word == STATUS) begin
                if (pwdata[1])
                    loss_sticky <= 1'b0;
                if (pwdata[3])
                    divide_error <= 1'b0;
                if (pwdata[8])
                    ref_loss_sticky <= 1'b0;
                if (pwdata[9])
                    step_sticky <= 1'b0;
            end

            // a new event wins over a clear in the same cycle
            if (loss_event)
                loss_sticky <= 1'b1;
            if (band_step)
                step_sticky <= 1'b1;

            // reference loss, seen once the reference is back
            ref_lost_meta <= ref_lost;
            ref_lost_sync <= ref_lost_meta;
            if (ref_lost_sync)
                ref_loss_sticky <= 1'b1;
        end
    end

    // trim table
    pll_clock_gate table_gate (
        .clk       (clk),
        .enable    (table_write),
        .clk_gated (clk_table)
    );

    always_ff @(posedge clk_table or negedge rst_n) begin
        if (!rst_n)
            table_q <= TRIM_DEFAULTS;
        else
            table_q[entry] <= pwdata[4:0];
    end

    // read mux
    always_comb begin
        read_data = '0;
        if (aligned) case (word)
            CTRL:    read_data = {18'b0, bypass_request, manual_trim, 1'b0, manual_band, manual_trim_en,
                                  manual_band_en, recal_on_loss, enable};
            DIVIDE:  read_data = {21'b0, load, 3'b0, divide};
            STATUS:  read_data = {19'b0, pd, bypass, ring_on, step_sticky, ref_loss_sticky, 1'b0, state_code,
                                  divide_error, cal_fail, loss_sticky, lock};
            CAL:     read_data = {8'b0, cal_count, 3'b0, trim, 5'b0, band};
            default: if (entry_valid) read_data = {27'b0, table_q[entry]};
        endcase
    end

    // read data
    pll_clock_gate read_gate (
        .clk       (clk),
        .enable    (read_setup),
        .clk_gated (clk_read)
    );

    always_ff @(posedge clk_read or negedge rst_n) begin
        if (!rst_n)
            prdata <= '0;
        else
            prdata <= read_data;
    end

endmodule
