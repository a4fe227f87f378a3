// Band search by counting fdiv against the reference, with vctrl held on the hold tap.
// Three trials set the band bits from the top (band 0 is the fastest): the first two count for
// FIRST_COUNT_CYCLES, the third for COUNT_CYCLES. The band just across the target from the third
// trial is then counted for COUNT_CYCLES as well, and whichever of the two counts lies nearer the
// target is kept. Only a zero count fails, because a count far from the target says nothing
// about what the band reaches with the loop closed.
module pll_band_search #(
    // The count reaches us 3 cycles late and the band one cycle after the trial's start, so with
    // 4 cycles the window opened on the last edge of the band before (the first trial read band
    // 4 one count fast after band 0, ss stand-in at N = 8).
    parameter int SETTLE_CYCLES      = 5,
    // The binary trials only steer, since the neighbour compare that follows takes back a wrong
    // step next to the target.
    parameter int FIRST_COUNT_CYCLES = 8,
    parameter int COUNT_CYCLES       = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cancel,
    input  logic [7:0] fdiv_count,
    output logic [2:0] band,
    output logic       done,
    output logic       fail,
    output logic [7:0] kept_count
);

    localparam logic [7:0] FIRST_TARGET = 8'(FIRST_COUNT_CYCLES);
    localparam logic [7:0] TARGET = 8'(COUNT_CYCLES);
    localparam logic [5:0] SETTLE_LAST = 6'(SETTLE_CYCLES - 1);
    localparam logic [5:0] FIRST_COUNT_LAST = 6'(FIRST_COUNT_CYCLES - 1);
    localparam logic [5:0] COUNT_LAST = 6'(COUNT_CYCLES - 1);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT
    } phase_t;

    phase_t     phase;
    logic [5:0] timer;
    logic [1:0] step;
    logic [7:0] snapshot;
    logic [7:0] measured;
    logic       first;
    logic       count_end;
    logic       fast;

    logic [2:0] last_band;
    logic [7:0] last_count;
    logic       neighbour_wins;

    function automatic logic [7:0] distance(input logic [7:0] value);
        return (value >= TARGET) ? value - TARGET : TARGET - value;
    endfunction

    assign measured  = fdiv_count - snapshot;
    assign first     = step < 2'd2;
    assign count_end = timer == (first ? FIRST_COUNT_LAST : COUNT_LAST);
    assign fast      = measured >= (first ? FIRST_TARGET : TARGET);

    // ties go to the faster band
    assign neighbour_wins = (distance(measured) < distance(last_count))
                         || ((distance(measured) == distance(last_count)) && (band < last_band));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            timer      <= '0;
            step       <= '0;
            snapshot   <= '0;
            band       <= '0;
            last_band  <= '0;
            last_count <= '0;
            kept_count <= '0;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else begin
            done  <= 1'b0;
            timer <= timer + 1'b1;

            if (cancel) begin
                phase <= IDLE;
            end else if (start) begin
                phase <= SETTLE;
                timer <= '0;
                step  <= '0;
                band  <= 3'b100;
                fail  <= 1'b0;
            end else begin
                case (phase)
                    SETTLE: begin
                        if (timer == SETTLE_LAST) begin
                            phase    <= COUNT;
                            timer    <= '0;
                            snapshot <= fdiv_count;
                        end
                    end

                    COUNT: begin
                        if (count_end) begin
                            phase <= SETTLE;
                            timer <= '0;
                            step  <= step + 1'b1;

                            if (measured == 8'd0) begin
                                // dead ring
                                phase      <= IDLE;
                                done       <= 1'b1;
                                fail       <= 1'b1;
                                kept_count <= '0;
                            end else begin
                                case (step)
                                    // binary trials, bit 2 down to bit 0
                                    2'd0: band <= {fast, 2'b10};
                                    2'd1: band <= {band[2], fast, 1'b1};
                                    2'd2: begin
                                        last_band  <= band;
                                        last_count <= measured;
                                        // Band 7 fast has no slower neighbour, so it is counted
                                        // again to keep the search's length fixed.
                                        if (fast && band != 3'd7)
                                            band <= band + 1'b1;
                                        else if (!fast)
                                            band <= band - 1'b1;
                                    end

                                    // neighbour across the target
                                    default: begin
                                        phase <= IDLE;
                                        done  <= 1'b1;
                                        if (neighbour_wins) begin
                                            kept_count <= measured;
                                        end else begin
                                            band       <= last_band;
                                            kept_count <= last_count;
                                        end
                                    end
                                endcase
                            end
                        end
                    end

                    default: timer <= '0;
                endcase
            end
        end
    end

endmodule
