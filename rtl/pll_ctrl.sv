// Control logic of the PLL, on the reference clock.
// It starts the ring, picks its band by counting fdiv, loads the integral-pump trim for the
// chosen N and band, closes the loop and watches lock, all under an APB register block. A
// detector on the fdiv side parks the pumps soon after the reference stops and then resets the
// sequence, so that lock drops and vctrl is held in the band the loop had, and the sequence starts
// again when it returns.
// In power-down everything but the register block and the power-down control runs on a gated
// clock, which stops on the edge that raises pd.
module pll_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,

    // from the analog part
    input  logic        fdiv,
    input  logic        phase_error,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // to the analog part
    output logic        kick,
    output logic        hold,
    output logic        pfd_rst,
    output logic [2:0]  band,
    output logic [4:0]  trim,
    output logic [2:0]  load,
    output logic        lockdet_clear,
    output logic        pd,
    output logic        bypass,
    output logic        ring_on,
    output logic        ring_stop,

    // status
    output logic        lock,
    output logic        irq
);

    logic       rst_ref_n;
    logic       clk_gated;
    logic       clock_enable;
    logic       pd_next;
    logic       bypass_request;
    logic       rst_gated_n;
    logic       rst_sequence_n;
    logic       sequence_reset_n;
    logic       ref_lost;
    logic       park;
    logic       sequence_pfd_rst;
    logic [7:0] fdiv_count;

    logic       enable;
    logic       recal_on_loss;
    logic       manual_band_en;
    logic [2:0] manual_band;
    logic       manual_trim_en;
    logic [4:0] manual_trim;
    logic       restart;
    logic       band_written;
    logic [2:0] band_select;
    logic [4:0] table_trim;

    logic       search_start;
    logic       search_cancel;
    logic       search_done;
    logic       search_fail;
    logic [2:0] search_band;
    logic [7:0] cal_count;

    logic       detect_active;
    logic       detect_locked;
    logic       lock_ok;
    logic       loss;
    logic       slip_clear;
    logic       railed_slow;
    logic       railed_fast;

    logic       cal_fail;
    logic       loss_event;
    logic       loss_sticky;
    logic       divide_error;
    logic       ref_loss_sticky;
    logic       band_step;
    logic [2:0] state_code;

    pll_reset_sync reset_sync (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (rst_ref_n)
    );

    // sequence reset, also asserted at once by a lost reference
    assign sequence_reset_n = rst_n && !ref_lost;

    pll_power power (
        .clk            (clk_ref),
        .rst_n          (rst_ref_n),
        .enable         (enable),
        .bypass_request (bypass_request),
        .pd             (pd),
        .pd_next        (pd_next),
        .clock_enable   (clock_enable),
        .bypass         (bypass)
    );

    pll_clock_gate clock_gate (
        .clk       (clk_ref),
        .enable    (clock_enable),
        .clk_gated (clk_gated)
    );

    pll_reset_sync sequence_reset_sync (
        .clk        (clk_gated),
        .rst_n      (sequence_reset_n),
        .rst_sync_n (rst_sequence_n)
    );

    // the logic's own reset on the gated clock, for what a lost reference must keep
    pll_reset_sync gated_reset_sync (
        .clk        (clk_gated),
        .rst_n      (rst_n),
        .rst_sync_n (rst_gated_n)
    );

    pll_ref_loss ref_loss (
        .clk_ref   (clk_gated),
        .rst_ref_n (rst_ref_n),
        .fdiv      (fdiv),
        .rst_n     (rst_n),
        .pd        (pd),
        .park      (park),
        .ref_lost  (ref_lost)
    );

    pll_fdiv_count fdiv_counter (
        .fdiv      (fdiv),
        .rst_n     (rst_n),
        .clk_ref   (clk_gated),
        .rst_ref_n (rst_ref_n),
        .count     (fdiv_count)
    );

    pll_regs regs (
        .clk            (clk_ref),
        .rst_n          (rst_ref_n),
        .psel           (psel),
        .penable        (penable),
        .pwrite         (pwrite),
        .paddr          (paddr),
        .pwdata         (pwdata),
        .prdata         (prdata),
        .pready         (pready),
        .pslverr        (pslverr),
        .enable         (enable),
        .recal_on_loss  (recal_on_loss),
        .manual_band_en (manual_band_en),
        .manual_band    (manual_band),
        .manual_trim_en (manual_trim_en),
        .manual_trim    (manual_trim),
        .load           (load),
        .restart        (restart),
        .band_written   (band_written),
        .bypass_request (bypass_request),
        .lookup_band    (band_select),
        .lookup_trim    (table_trim),
        .lock           (lock),
        .loss_event     (loss_event),
        .cal_fail       (cal_fail),
        .state_code     (state_code),
        .band           (band),
        .trim           (trim),
        .cal_count      (cal_count),
        .band_step      (band_step),
        .ref_lost       (ref_lost),
        .loss_sticky    (loss_sticky),
        .divide_error   (divide_error),
        .ref_loss_sticky(ref_loss_sticky),
        .ring_on        (ring_on),
        .bypass         (bypass),
        .pd             (pd)
    );

    pll_sequencer sequencer (
        .clk            (clk_gated),
        .rst_n          (rst_gated_n),
        .sequence_rst_n (rst_sequence_n),
        .enable         (enable),
        .pd_next        (pd_next),
        .bypass_request (bypass_request),
        .restart        (restart),
        .recal_on_loss  (recal_on_loss),
        .manual_band_en (manual_band_en),
        .manual_band    (manual_band),
        .band_written   (band_written),
        .manual_trim_en (manual_trim_en),
        .manual_trim    (manual_trim),
        .fdiv_count     (fdiv_count),
        .search_start   (search_start),
        .search_cancel  (search_cancel),
        .search_done    (search_done),
        .search_fail    (search_fail),
        .search_band    (search_band),
        .band_select    (band_select),
        .table_trim     (table_trim),
        .detect_active  (detect_active),
        .detect_locked  (detect_locked),
        .slip_clear     (slip_clear),
        .lock_ok        (lock_ok),
        .loss           (loss),
        .railed_slow    (railed_slow),
        .railed_fast    (railed_fast),
        .kick           (kick),
        .hold           (hold),
        .pfd_rst        (sequence_pfd_rst),
        .band           (band),
        .trim           (trim),
        .ring_on        (ring_on),
        .ring_stop      (ring_stop),
        .lock           (lock),
        .cal_fail       (cal_fail),
        .loss_event     (loss_event),
        .band_step      (band_step),
        .state_code     (state_code)
    );

    pll_band_search band_search (
        .clk        (clk_gated),
        .rst_n      (rst_sequence_n),
        .start      (search_start),
        .cancel     (search_cancel),
        .fdiv_count (fdiv_count),
        .band       (search_band),
        .done       (search_done),
        .fail       (search_fail),
        .kept_count (cal_count)
    );

    pll_lock_detect lock_detect (
        .clk           (clk_gated),
        .rst_n         (rst_sequence_n),
        .phase_error   (phase_error),
        .active        (detect_active),
        .locked        (detect_locked),
        .fdiv_count    (fdiv_count),
        .slip_clear    (slip_clear),
        .lockdet_clear (lockdet_clear),
        .lock_ok       (lock_ok),
        .loss          (loss),
        .railed_slow   (railed_slow),
        .railed_fast   (railed_fast)
    );

    // The park reaches the PFD without the reference clock, since the sequencer's own reset waits
    // for the loss count.
    assign pfd_rst = sequence_pfd_rst || park;

    assign irq = loss_sticky || cal_fail || divide_error || ref_loss_sticky;

endmodule
