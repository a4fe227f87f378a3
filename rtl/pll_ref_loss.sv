// Reference-loss detector and pump park, clocked from fdiv so that both run while the reference is stopped.
// A 3-bit Gray count of reference cycles is synchronised into the fdiv domain, and every fdiv edge
// that sees it unchanged adds to a quiet count. After PARK_EDGES quiet edges the PFD is held in
// reset, before the DN it holds without a reference can slow the ring much, and after LOSS_EDGES
// ref_lost is set. park clears on the first change of the count, ref_lost on the second.
module pll_ref_loss #(
    // The count moves every 20 ns, so even at the fastest fdiv (210 MHz, 4.8 ns) a running
    // reference leaves at most about six quiet edges, well short of 16.
    parameter int PARK_EDGES = 16,
    // 48 edges are 0.96 us at 50 MHz, and 230 ns at 210 MHz
    parameter int LOSS_EDGES = 48
) (
    input  logic clk_ref,
    input  logic rst_ref_n,
    input  logic fdiv,
    input  logic rst_n,
    input  logic pd,
    output logic park,
    output logic ref_lost
);

    localparam logic [5:0] PARK_LAST = 6'(PARK_EDGES - 1);
    localparam logic [5:0] LOSS_LAST = 6'(LOSS_EDGES - 1);

    logic [2:0] count;
    logic [2:0] gray;
    logic [2:0] gray_meta;
    logic [2:0] gray_sync;
    logic [2:0] gray_last;
    logic       change;
    logic [5:0] quiet;
    logic       returning;

    // reference domain
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count + 1'b1;
            gray  <= (count + 1'b1) ^ ((count + 1'b1) >> 1);
        end
    end

    // fdiv domain
    // Only one bit of gray moves at a time, so a sample taken during a change reads either the old
    // or the new count. Below 6.25 MHz (8 reference cycles an fdiv edge) the count could alias,
    // but fdiv never runs that slowly.
    assign change = gray_sync != gray_last;

    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            gray_last <= '0;
            quiet     <= '0;
            park      <= 1'b0;
            ref_lost  <= 1'b0;
            returning <= 1'b0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            gray_last <= gray_sync;

            if (change)
                quiet <= '0;
            else if (quiet != LOSS_LAST)
                quiet <= quiet + 1'b1;

            // pd is static for the whole power-down, and the ring is stopped with fdiv low then
            park <= !pd && !change && (quiet >= PARK_LAST);

            if (!ref_lost) begin
                ref_lost  <= !change && (quiet == LOSS_LAST);
                returning <= 1'b0;
            end else if (change) begin
                ref_lost  <= !returning;
                returning <= !returning;
            end
        end
    end

endmodule
