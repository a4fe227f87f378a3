// Reference-loss detector, clocked from fdiv so that it runs while the reference is stopped.
// A reference-domain flop toggles every TOGGLE_CYCLES cycles and is synchronised into the fdiv
// domain. Once LOSS_EDGES fdiv edges pass without a change of it, ref_lost is set, and it clears on
// the second change after the reference returns, so that it lasts long enough for the reference
// domain to see it. ref_lost comes straight from a flop and may reset reference-domain logic.
module pll_ref_loss #(
    // Each level lasts 160 ns, longer than fdiv's 85 ns period at its slowest in the search (band 4
    // held at ss, 1.71 V, -40 C, N = 16), so no change is missed.
    parameter int TOGGLE_CYCLES = 8,
    // 48 edges are 0.96 us at 50 MHz, and 230 ns at the fastest fdiv (210 MHz), well past one
    // level of the toggle.
    parameter int LOSS_EDGES    = 48
) (
    input  logic clk_ref,
    input  logic rst_ref_n,
    input  logic fdiv,
    input  logic rst_n,
    output logic ref_lost
);

    localparam logic [2:0] TOGGLE_LAST = 3'(TOGGLE_CYCLES - 1);
    localparam logic [5:0] LOSS_LAST = 6'(LOSS_EDGES - 1);

    logic [2:0] divider;
    logic       toggle;
    logic       toggle_meta;
    logic       toggle_sync;
    logic       toggle_last;
    logic       change;
    logic [5:0] quiet;
    logic       returning;

    // reference domain
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            divider <= '0;
            toggle  <= 1'b0;
        end else begin
            divider <= (divider == TOGGLE_LAST) ? '0 : divider + 1'b1;
            if (divider == TOGGLE_LAST)
                toggle <= ~toggle;
        end
    end

    // fdiv domain
    assign change = toggle_sync != toggle_last;

    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
            toggle_last <= 1'b0;
            quiet       <= '0;
            ref_lost    <= 1'b0;
            returning   <= 1'b0;
        end else begin
            toggle_meta <= toggle;
            toggle_sync <= toggle_meta;
            toggle_last <= toggle_sync;

            if (change)
                quiet <= '0;
            else if (quiet != LOSS_LAST)
                quiet <= quiet + 1'b1;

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
