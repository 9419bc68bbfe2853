// ----------------------------------------------------------------------------
// pll_lock_detect.sv    feedback count over 4096 reference cycles
// ----------------------------------------------------------------------------

module pll_lock_detect #(
    parameter int WINDOW_CYCLES = 2048,     // 4096 reference cycles, 32.8 us
    parameter int EXPECTED      = 4096,
    parameter int BAD_OFFSET    = 2,
    parameter int TRIAL_MINIMUM = 375       // 3/4 of the 500 reference cycles of a trial
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb_clk,
    input  logic        fb_rst_n,
    input  logic        active,
    input  logic        trial_start,
    input  logic        trial_end,
    output logic        feedback_short,
    output logic        window_end,
    output logic        locked,
    output logic        loss,
    output logic [12:0] count
);

    localparam logic [12:0] HIGH_BAD = 13'(EXPECTED + BAD_OFFSET);
    localparam logic [12:0] LOW_BAD  = 13'(EXPECTED - BAD_OFFSET);
    localparam logic [10:0] LAST     = 11'(WINDOW_CYCLES - 1);
    localparam logic [12:0] SHORT    = 13'(TRIAL_MINIMUM);

    // ========================================================================
    // Feedback domain
    // ========================================================================

    logic [12:0] fb_binary;
    logic [12:0] fb_gray;
    logic [12:0] fb_next;

    assign fb_next = fb_binary + 13'd1;

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray   <= fb_next ^ (fb_next >> 1);
        end
    end

    // ========================================================================
    // Logic clock domain
    // ========================================================================

    // The Gray code changes one bit per feedback edge, so a sample taken
    // while a bit settles is off by at most one count.
    logic [12:0] gray_sampled;

    pll_sync #(.WIDTH(13)) gray_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (fb_gray),
        .q     (gray_sampled)
    );

    function automatic logic [12:0] gray_to_binary(input logic [12:0] gray);
        logic [12:0] binary;
        binary[12] = gray[12];
        for (int i = 11; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    logic [12:0] sampled;
    logic [12:0] window_start;
    logic [12:0] window_count;
    logic [10:0] timer;
    logic        good;
    logic        last_good;

    assign window_count = sampled - window_start;
    assign good         = window_count < HIGH_BAD && window_count > LOW_BAD;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sampled <= '0;
        end else begin
            sampled <= gray_to_binary(gray_sampled);
        end
    end

    // Feedback count of a band trial
    logic [12:0] trial_origin;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trial_origin   <= '0;
            feedback_short <= 1'b0;
        end else if (trial_start) begin
            trial_origin   <= sampled;
            feedback_short <= 1'b0;
        end else if (trial_end) begin
            feedback_short <= sampled - trial_origin < SHORT;
        end
    end

    // Window evaluation
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_start <= '0;
            timer        <= '0;
            window_end   <= 1'b0;
            last_good    <= 1'b0;
            locked       <= 1'b0;
            loss         <= 1'b0;
            count        <= '0;
        end else if (!active) begin
            window_start <= sampled;
            timer        <= '0;
            window_end   <= 1'b0;
            last_good    <= 1'b0;
            locked       <= 1'b0;
            loss         <= 1'b0;
        end else if (timer == LAST) begin
            window_start <= sampled;
            timer        <= '0;
            window_end   <= 1'b1;
            count        <= window_count;
            last_good    <= good;
            locked       <= good && (last_good || locked);
            loss         <= !good && locked;
        end else begin
            timer      <= timer + 11'd1;
            window_end <= 1'b0;
            loss       <= 1'b0;
        end
    end

endmodule
