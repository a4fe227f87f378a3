// Counts fdiv edges in fdiv's own domain and hands the count to the reference domain.
// The count crosses as a Gray code through two flops, so a sample taken while it changes is
// off by one at most, and the reference side decodes it back to binary. This is the only
// clock-domain crossing of the logic, and consumers take differences of the count over a fixed
// number of reference cycles.
module pll_fdiv_count #(
    parameter int WIDTH = 8
) (
    input  logic             fdiv,
    input  logic             rst_n,
    input  logic             clk_ref,
    input  logic             rst_ref_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = code[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            value[i] = value[i+1] ^ code[i];
        return value;
    endfunction

    // fdiv domain
    // The reset is released straight from rst_n, asynchronously to fdiv. From zero only bit 0 of
    // the count can move on the first edge, so a late release loses one count at most, and the
    // Gray register copies the count one edge later, so it never skips a code.
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= binary ^ (binary >> 1);
        end
    end

    // reference domain
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            count     <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            count     <= gray_to_binary(gray_sync);
        end
    end

endmodule
