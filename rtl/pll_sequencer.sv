// Start-up and lock sequencer on the reference clock.
// After reset release, or any restart, it fires the kick, lets the bias settle and runs the band
// search with the pumps forced off and vctrl held mid-window. It then loads the trim for the
// chosen N and band, releases hold and the pumps, and waits for the lock detector. A loss of lock
// restarts the whole sequence or returns to acquisition, as recal_on_loss selects, and a failed
// calibration parks the loop with the pumps off until the next restart.
module pll_sequencer #(
    parameter int KICK_CYCLES   = 8,
    // The ring runs within 5 % of its settled frequency at most 561 ns after the kick, at ss
    // (start-up bench at five corners, 1 us supply ramp). Kick and settling together must last at
    // least twice that: 60 cycles are 1.2 us.
    parameter int SETTLE_CYCLES = 52
) (
    input  logic       clk,
    input  logic       rst_n,

    // control
    input  logic       enable,
    input  logic       restart,
    input  logic       recal_on_loss,
    input  logic       manual_band_en,
    input  logic [2:0] manual_band,
    input  logic       manual_trim_en,
    input  logic [4:0] manual_trim,

    // band search and trim table
    output logic       search_start,
    output logic       search_cancel,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [2:0] search_band,
    output logic [2:0] band_select,
    input  logic [4:0] table_trim,

    // lock detector
    output logic       detect_active,
    output logic       detect_locked,
    input  logic       lock_ok,
    input  logic       loss,

    // analog controls
    output logic       kick,
    output logic       hold,
    output logic       pfd_rst,
    output logic [2:0] band,
    output logic [4:0] trim,

    // status
    output logic       lock,
    output logic       cal_fail,
    output logic       loss_event,
    output logic [2:0] state_code
);

    localparam logic [6:0] KICK_LAST = 7'(KICK_CYCLES - 1);
    localparam logic [6:0] SETTLE_LAST = 7'(SETTLE_CYCLES - 1);

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        KICK    = 3'd1,
        SETTLE  = 3'd2,
        SEARCH  = 3'd3,
        TRIM    = 3'd4,
        ACQUIRE = 3'd5,
        LOCKED  = 3'd6,
        FAILED  = 3'd7
    } state_t;

    state_t     state;
    state_t     state_next;
    logic [6:0] timer;
    logic [4:0] table_trim_q;

    always_comb begin
        state_next = state;
        case (state)
            IDLE:    state_next = KICK;
            KICK:    if (timer == KICK_LAST) state_next = SETTLE;
            SETTLE: begin
                if (timer == SETTLE_LAST) begin
                    if (manual_band_en) state_next = TRIM;
                    else                state_next = SEARCH;
                end
            end
            SEARCH: begin
                if (search_done) begin
                    if (search_fail) state_next = FAILED;
                    else             state_next = TRIM;
                end
            end
            TRIM:    state_next = ACQUIRE;
            ACQUIRE: if (lock_ok) state_next = LOCKED;
            LOCKED: begin
                if (loss) begin
                    if (recal_on_loss) state_next = KICK;
                    else               state_next = ACQUIRE;
                end
            end
            default: state_next = FAILED;
        endcase

        if (!enable)
            state_next = IDLE;
        else if (restart)
            state_next = KICK;
    end

    assign search_start  = (state_next == SEARCH) && (state != SEARCH);
    assign search_cancel = (state == SEARCH) && (state_next != SEARCH);
    assign band_select   = manual_band_en ? manual_band : search_band;
    assign detect_active = (state == ACQUIRE) || (state == LOCKED);
    assign detect_locked = state == LOCKED;
    assign loss_event    = (state == LOCKED) && loss;
    assign cal_fail      = state == FAILED;
    assign state_code    = state;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            table_trim_q <= '0;
            kick         <= 1'b0;
            hold         <= 1'b1;
            pfd_rst      <= 1'b1;
            band         <= '0;
            trim         <= '0;
            lock         <= 1'b0;
        end else begin
            state <= state_next;
            timer <= (state_next == state) ? timer + 1'b1 : '0;

            if (state == TRIM)
                table_trim_q <= table_trim;

            // registered so the analog lines never glitch
            kick    <= state_next == KICK;
            hold    <= !((state_next == ACQUIRE) || (state_next == LOCKED));
            pfd_rst <= !((state_next == ACQUIRE) || (state_next == LOCKED));
            lock    <= state_next == LOCKED;
            band    <= band_select;
            trim    <= manual_trim_en ? manual_trim
                     : (state == TRIM) ? table_trim : table_trim_q;
        end
    end

endmodule
