// Start-up and lock sequencer on the reference clock.
// After reset release, or any restart, it fires the kick, lets the bias settle and runs the band
// search with the pumps off and vctrl held, then loads the trim, releases hold and the pumps and
// waits for the lock detector. A loop that rails steps one band toward the target and acquires
// again, and calibration fails when the extreme band or a band set by hand rails, or when a step
// would undo the last one. A lost reference resets the sequence but not the band or the trim, so
// the ring waits at the hold level in the band it had. On the edge that raises pd it parks the
// analog lines in their power-down state, and the clock gate then stops it there until the wake.
module pll_sequencer #(
    parameter int KICK_CYCLES    = 8,
    // Kick and settling last 57 cycles (1.14 us). A cold start puts the ring within 5 % of its
    // settled frequency 561 ns after the kick at worst (ss), and a power-down exit, which must first
    // pull C1 from VDD to the hold level, 1005 ns after it (ss), so this covers twice the first and
    // 1.13 times the second. The first count opens 4 cycles later still.
    parameter int SETTLE_CYCLES  = 49,
    // Twice the longest acquisition seen in the logic bench (81 cycles from hold release) and more
    // than the model's longest. A loop still not locked by then is held again.
    parameter int ACQUIRE_CYCLES = 256,
    // fdiv counted over the end of every settling, against as many reference cycles
    parameter int HELD_COUNT_CYCLES = 16
) (
    input  logic       clk,
    // sequence_rst_n is also asserted while the reference is lost, and leaves the band, the kept
    // band and the trim to rst_n
    input  logic       rst_n,
    input  logic       sequence_rst_n,

    // control
    input  logic       enable,
    input  logic       pd_next,
    input  logic       bypass_request,
    input  logic       restart,
    input  logic       recal_on_loss,
    input  logic       manual_band_en,
    input  logic [2:0] manual_band,
    input  logic       band_written,
    input  logic       manual_trim_en,
    input  logic [4:0] manual_trim,
    input  logic [7:0] fdiv_count,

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
    output logic       slip_clear,
    input  logic       lock_ok,
    input  logic       loss,
    input  logic       railed_slow,
    input  logic       railed_fast,

    // analog controls
    output logic       kick,
    output logic       hold,
    output logic       pfd_rst,
    output logic [2:0] band,
    output logic [4:0] trim,
    output logic       ring_on,
    output logic       ring_stop,

    // status
    output logic       lock,
    output logic       cal_fail,
    output logic       loss_event,
    output logic       band_step,
    output logic [2:0] state_code
);

    localparam logic [8:0] KICK_LAST = 9'(KICK_CYCLES - 1);
    localparam logic [8:0] SETTLE_LAST = 9'(SETTLE_CYCLES - 1);
    localparam logic [8:0] ACQUIRE_LAST = 9'(ACQUIRE_CYCLES - 1);
    localparam logic [8:0] HELD_START = 9'(SETTLE_CYCLES - 1 - HELD_COUNT_CYCLES);
    localparam logic [7:0] HELD_TARGET = 8'(HELD_COUNT_CYCLES);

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

    typedef enum logic [1:0] {
        NO_STEP,
        STEP_FASTER,
        STEP_SLOWER
    } step_t;

    state_t     state;
    state_t     state_next;
    logic [8:0] timer;
    logic [4:0] table_trim_q;
    logic [2:0] kept_band;
    logic       keep_band;
    logic       reversed;
    step_t      last_step;
    logic       pfd_rst_q;
    logic       timed_out;
    logic [7:0] held_snapshot;
    logic [7:0] held_count;
    step_t      held_step;

    // railed loop
    logic       settle_end;
    logic       rail_check;
    step_t      step_request;
    logic       step_blocked;
    logic       step_reversal;
    logic       stepping;
    logic       recalibrating;

    // manual band written
    logic       band_restart;

    // output switch
    logic       ring_locked;
    logic       ring_locked_next;

    assign settle_end = (state == SETTLE) && (timer == SETTLE_LAST);
    assign held_count = fdiv_count - held_snapshot;

    // A count within one of the target is no direction: one is the synchroniser's uncertainty, and
    // a band held within 12 % of the target reaches it.
    always_comb begin
        held_step = NO_STEP;
        if (held_count + 8'd1 < HELD_TARGET)
            held_step = STEP_FASTER;
        else if (held_count > HELD_TARGET + 8'd1)
            held_step = STEP_SLOWER;
    end

    always_comb begin
        step_request = NO_STEP;
        if (settle_end) begin
            if (timed_out)
                step_request = held_step;
        end else if (railed_slow) begin
            step_request = STEP_FASTER;
        end else if (railed_fast) begin
            step_request = STEP_SLOWER;
        end
    end

    // A rail shows as fdiv cycles slipped, in ACQUIRE or at a loss of lock. While the proportional
    // path still holds the phase it slips nothing, so the acquisition times out instead, and the
    // held count after the re-hold gives the direction: the loop rails on the side the hold
    // level misses the target.
    assign rail_check = (step_request != NO_STEP) && !band_restart
                     && ((state == ACQUIRE) || (state == LOCKED && loss && !recal_on_loss) || settle_end);

    // A new manual band, or the manual enable changed, re-holds and acquires again from SETTLE. The
    // kick and IDLE are left to run, because the end of the settling reads the manual band anyway.
    assign band_restart = band_written && enable && !restart && (state != IDLE) && (state != KICK);

    assign step_blocked  = ((step_request == STEP_FASTER) && (kept_band == 3'd0))
                        || ((step_request == STEP_SLOWER) && (kept_band == 3'd7));
    assign step_reversal = (step_request != NO_STEP) && (last_step != NO_STEP) && (step_request != last_step);

    always_comb begin
        state_next = state;
        case (state)
            IDLE:    state_next = KICK;
            KICK:    if (timer == KICK_LAST) state_next = SETTLE;
            SETTLE: begin
                if (timer == SETTLE_LAST) begin
                    if (manual_band_en || keep_band) state_next = TRIM;
                    else                             state_next = SEARCH;
                end
            end
            SEARCH: begin
                if (search_done) begin
                    if (search_fail) state_next = FAILED;
                    else             state_next = TRIM;
                end
            end
            TRIM:    state_next = ACQUIRE;
            ACQUIRE: begin
                if (lock_ok)
                    state_next = LOCKED;
                else if (step_request != NO_STEP || timer == ACQUIRE_LAST)
                    state_next = SETTLE;
            end
            LOCKED: begin
                if (loss) begin
                    if (recal_on_loss)                state_next = KICK;
                    else if (step_request != NO_STEP) state_next = SETTLE;
                    else                              state_next = ACQUIRE;
                end
            end
            default: state_next = FAILED;
        endcase

        // A railed loop steps its band, unless it is the extreme band, the band is set by hand or
        // the step would undo the last one. A first reversal recalibrates, a second one fails.
        stepping      = 1'b0;
        recalibrating = 1'b0;
        if (rail_check) begin
            if (manual_band_en || step_blocked || (step_reversal && reversed)) begin
                state_next = FAILED;
            end else if (step_reversal) begin
                recalibrating = 1'b1;
                state_next    = KICK;
            end else begin
                stepping   = 1'b1;
                state_next = SETTLE;
            end
        end

        if (band_restart)
            state_next = SETTLE;

        if (!enable)
            state_next = IDLE;
        else if (restart)
            state_next = KICK;
    end

    assign search_start  = (state_next == SEARCH) && (state != SEARCH);
    assign search_cancel = (state == SEARCH) && (state_next != SEARCH);
    assign band_select   = manual_band_en ? manual_band : kept_band;
    assign detect_active = (state == ACQUIRE) || (state == LOCKED);
    assign detect_locked = state == LOCKED;
    assign loss_event    = (state == LOCKED) && loss;
    assign cal_fail      = state == FAILED;
    assign state_code    = state;
    assign band_step     = stepping;

    // The ring may go to clk_out once the loop has locked, and stays allowed through a later loss
    // of lock until the sequence starts again.
    assign ring_locked_next = (state_next == LOCKED)
                           || (ring_locked && state_next != IDLE && state_next != KICK && state_next != FAILED);

    // Slip counts from lock, or from the band's first release, and carries over a time-out's
    // re-hold, so that a loop railed by a small margin still adds up to a step.
    assign slip_clear = (state == IDLE) || (state == KICK) || (state == SEARCH) || (state == FAILED)
                     || stepping || band_restart || ((state_next == LOCKED) && (state != LOCKED));

    always_ff @(posedge clk or negedge sequence_rst_n) begin
        if (!sequence_rst_n) begin
            state         <= IDLE;
            timer         <= '0;
            held_snapshot <= '0;
            timed_out     <= 1'b0;
            keep_band     <= 1'b0;
            reversed      <= 1'b0;
            last_step     <= NO_STEP;
            kick          <= 1'b0;
            hold          <= 1'b1;
            pfd_rst_q     <= 1'b1;
            lock          <= 1'b0;
            ring_locked   <= 1'b0;
            ring_on       <= 1'b0;
            // A lost reference resets the sequence while the ring runs, and ring_stop clears the
            // switch's ring-side flops at once, so it must not rise then.
            ring_stop     <= 1'b0;
        end else begin
            state <= state_next;
            timer <= (state_next == state && !stepping && !band_restart) ? timer + 1'b1 : '0;

            // held count, and whether the settling follows a time-out
            if (state == SETTLE && timer == HELD_START)
                held_snapshot <= fdiv_count;
            if (state == ACQUIRE && state_next == SETTLE)
                timed_out <= !stepping && !band_restart;
            else if (state_next != SETTLE || stepping || band_restart)
                timed_out <= 1'b0;

            // steps taken since the last lock
            if (stepping)
                last_step <= step_request;
            if (state_next == KICK) begin
                keep_band <= 1'b0;
                last_step <= NO_STEP;
                reversed  <= recalibrating || (reversed && state == KICK);
            end else if (state_next == SETTLE && (state == ACQUIRE || state == LOCKED)) begin
                keep_band <= 1'b1;
            end
            if (state_next == LOCKED) begin
                last_step <= NO_STEP;
                reversed  <= 1'b0;
            end
            if (band_restart) begin
                keep_band <= 1'b0;
                last_step <= NO_STEP;
                reversed  <= 1'b0;
            end
            if (restart || !enable)
                reversed <= 1'b0;

            // registered so the analog lines never glitch
            kick      <= (state_next == KICK) && !pd_next;
            hold      <= !pd_next && !((state_next == ACQUIRE) || (state_next == LOCKED));
            pfd_rst_q <= !((state_next == ACQUIRE) || (state_next == LOCKED));
            lock      <= state_next == LOCKED;

            ring_locked <= ring_locked_next;
            ring_on     <= enable && !bypass_request && !pd_next && ring_locked_next;
            ring_stop   <= pd_next || (state_next == KICK) || (state_next == FAILED);
        end
    end

    // Band and trim sit outside the sequence's reset. Band 0's hold level runs the ring up to 3.5
    // times the set frequency, so a lost reference must leave the band it found.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kept_band    <= '0;
            table_trim_q <= '0;
            band         <= '0;
            trim         <= '0;
        end else begin
            if (search_done && !search_fail)
                kept_band <= search_band;
            if (stepping)
                kept_band <= (step_request == STEP_FASTER) ? kept_band - 1'b1 : kept_band + 1'b1;

            if (state == TRIM)
                table_trim_q <= table_trim;

            // every bank bit on in power-down, so the plate dividers draw nothing
            band <= pd_next ? 3'd7
                  : manual_band_en ? manual_band : (state == SEARCH) ? search_band : kept_band;
            trim <= manual_trim_en ? manual_trim
                  : (state == TRIM) ? table_trim : table_trim_q;
        end
    end

    // The PFD leaves reset on the falling edge, so the next rising edge of the reference reaches it.
    always_ff @(negedge clk or negedge sequence_rst_n) begin
        if (!sequence_rst_n)
            pfd_rst <= 1'b1;
        else
            pfd_rst <= pfd_rst_q;
    end

endmodule
