// ----------------------------------------------------------------------------
// pll_ctrl.sv    control logic of the 4 GHz PLL
// ----------------------------------------------------------------------------

module pll_ctrl (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       rst_n,

    input  logic       vc_hi,
    input  logic       vc_mid,
    input  logic       vc_lo,
    input  logic       amp_hi,
    input  logic       amp_lo,
    input  logic       duty_hi,

    output logic [4:0] band,
    output logic [4:0] trim,
    output logic       rng_lo,
    output logic       rng_hi,
    output logic       preset,
    output logic       div_rst_n,
    output logic       en_bias,
    output logic       en_vco,
    output logic       wclk,
    output logic       aclk,
    output logic       dclk,

    // Synchronous to clk (ref_clk divided by 2). A write takes effect at the
    // clk edge that samples reg_we. reg_rdata is registered and shows the
    // register at reg_addr one clk edge after the address.
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata
);

    // ========================================================================
    // Clock and resets
    // ========================================================================

    logic ref_rst_n;
    logic clk;
    logic clk_rst_n;
    logic fb_rst_n;

    pll_sync ref_reset_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (ref_rst_n)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            clk <= 1'b0;
        else
            clk <= ~clk;
    end

    pll_sync clk_reset_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (clk_rst_n)
    );

    pll_sync fb_reset_sync (
        .clk   (fb_clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (fb_rst_n)
    );

    // ========================================================================
    // Comparator inputs
    // ========================================================================

    logic vc_hi_sync;
    logic vc_mid_sync;
    logic vc_lo_sync;
    logic amp_hi_sync;
    logic amp_lo_sync;
    logic duty_hi_sync;

    pll_sync #(.WIDTH(6)) comparator_sync (
        .clk   (clk),
        .rst_n (clk_rst_n),
        .d     ({vc_hi, vc_mid, vc_lo, amp_hi, amp_lo, duty_hi}),
        .q     ({vc_hi_sync, vc_mid_sync, vc_lo_sync, amp_hi_sync, amp_lo_sync, duty_hi_sync})
    );

    // ========================================================================
    // Blocks
    // ========================================================================

    logic        enable;
    logic        manual;
    logic        auto_recal;
    logic        restart_write;
    logic        restart;
    logic [4:0]  manual_band;
    logic [6:0]  manual_trim;
    logic        band_start;
    logic        trim_start;
    logic        trim_ranging;
    logic        range_lo;
    logic        range_hi;
    logic        band_valid;
    logic        trim_valid;
    logic        track_valid;
    logic        window_valid;
    logic        amplitude_valid;
    logic        duty_valid;
    logic        lock_active;
    logic        trial_start;
    logic        trial_end;
    logic        feedback_short;
    logic        vc_hi_trial;
    logic        vc_mid_trial;
    logic        vc_lo_trial;
    logic        cal_done;
    logic        cal_failed;
    logic [4:0]  band_code;
    logic        band_busy;
    logic        band_failed;
    logic [4:0]  trim_code;
    logic        trim_busy;
    logic        trim_at_end;
    logic        trim_stepped;
    logic        window_end;
    logic        locked;
    logic        loss;
    logic [12:0] count;

    assign restart = restart_write || (loss && auto_recal && !manual);

    // Feedback under three quarters of the reference over a trial can only
    // come from a divider that drops pulses on a band too fast for it, while
    // VCTRL runs high as if the band were slow. Such a trial reads as too fast.
    assign vc_hi_trial  = vc_hi_sync && !feedback_short;
    assign vc_mid_trial = vc_mid_sync && !feedback_short;
    assign vc_lo_trial  = vc_lo_sync || feedback_short;

    pll_sequencer sequencer (
        .clk             (clk),
        .rst_n           (clk_rst_n),
        .enable          (enable),
        .manual          (manual),
        .restart         (restart),
        .vc_hi           (vc_hi_trial),
        .vc_lo           (vc_lo_trial),
        .band_busy       (band_busy),
        .band_failed     (band_failed),
        .trim_busy       (trim_busy),
        .window_end      (window_end),
        .band_start      (band_start),
        .trim_start      (trim_start),
        .trim_ranging    (trim_ranging),
        .band_valid      (band_valid),
        .trim_valid      (trim_valid),
        .track_valid     (track_valid),
        .window_valid    (window_valid),
        .amplitude_valid (amplitude_valid),
        .duty_valid      (duty_valid),
        .lock_active     (lock_active),
        .trial_start     (trial_start),
        .trial_end       (trial_end),
        .cal_done        (cal_done),
        .cal_failed      (cal_failed),
        .en_bias         (en_bias),
        .en_vco          (en_vco),
        .preset          (preset),
        .div_rst_n       (div_rst_n),
        .wclk            (wclk),
        .aclk            (aclk),
        .dclk            (dclk)
    );

    pll_band_search band_search (
        .clk          (clk),
        .rst_n        (clk_rst_n),
        .start        (band_start),
        .result_valid (band_valid),
        .vc_hi        (vc_hi_trial),
        .vc_mid       (vc_mid_trial),
        .vc_lo        (vc_lo_trial),
        .code         (band_code),
        .busy         (band_busy),
        .failed       (band_failed)
    );

    pll_trim_search trim_search (
        .clk          (clk),
        .rst_n        (clk_rst_n),
        .start        (trim_start),
        .ranging      (trim_ranging),
        .clear_end    (band_start),
        .search_valid (trim_valid),
        .track_valid  (track_valid),
        .amp_hi       (amp_hi_sync),
        .amp_lo       (amp_lo_sync),
        .code         (trim_code),
        .range_lo     (range_lo),
        .range_hi     (range_hi),
        .busy         (trim_busy),
        .at_end       (trim_at_end),
        .stepped      (trim_stepped)
    );

    pll_lock_detect lock_detect (
        .clk            (clk),
        .rst_n          (clk_rst_n),
        .fb_clk         (fb_clk),
        .fb_rst_n       (fb_rst_n),
        .active         (lock_active),
        .trial_start    (trial_start),
        .trial_end      (trial_end),
        .feedback_short (feedback_short),
        .window_end     (window_end),
        .locked         (locked),
        .loss           (loss),
        .count          (count)
    );

    pll_regs regs (
        .clk             (clk),
        .rst_n           (clk_rst_n),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_we          (reg_we),
        .reg_rdata       (reg_rdata),
        .enable          (enable),
        .manual          (manual),
        .auto_recal      (auto_recal),
        .restart         (restart_write),
        .manual_band     (manual_band),
        .manual_trim     (manual_trim),
        .band            (band),
        .trim            ({rng_hi, rng_lo, trim}),
        .locked          (locked),
        .loss            (loss),
        .cal_done        (cal_done),
        .cal_failed      (cal_failed),
        .count           (count),
        .trim_at_end     (trim_at_end),
        .trim_stepped    (trim_stepped),
        .window_valid    (window_valid),
        .vc_hi           (vc_hi_sync),
        .vc_lo           (vc_lo_sync),
        .amplitude_valid (amplitude_valid),
        .amp_hi          (amp_hi_sync),
        .amp_lo          (amp_lo_sync),
        .duty_valid      (duty_valid),
        .duty_hi         (duty_hi_sync)
    );

    // ========================================================================
    // Bank and trim codes
    // ========================================================================

    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n) begin
            band   <= 5'd16;
            trim   <= 5'd16;
            rng_lo <= 1'b0;
            rng_hi <= 1'b0;
        end else begin
            band <= manual ? manual_band : band_code;
            // the range bits of the TRIM register (6:5) act in manual mode as the code does
            {rng_hi, rng_lo, trim} <= manual ? manual_trim : {range_hi, range_lo, trim_code};
        end
    end

endmodule
