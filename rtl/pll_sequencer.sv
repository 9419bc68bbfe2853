// ----------------------------------------------------------------------------
// pll_sequencer.sv    start-up, calibration and lock sequence
// ----------------------------------------------------------------------------

module pll_sequencer #(
    parameter int BIAS_CYCLES   = 125,      // 2.0 us
    parameter int VCO_CYCLES    = 63,       // 1.0 us

    // The preset is shorter than 5 R C1 (2.7 us at ss), so C1 keeps part of
    // the previous trial's VCTRL at release. The loop removes it well within
    // its 4 us, and a longer preset would take calibration past 40 us.
    parameter int PRESET_CYCLES = 32,       // 0.51 us
    parameter int LOOP_CYCLES   = 250,      // 4.0 us

    // After a step down in trim the amplitude detector's hold (0.8 pF on
    // 200 kohm) decays with about 160 ns, so a read waits two time constants.
    // A longer wait would take the worst calibration past 40 us.
    parameter int SETTLE_CYCLES = 20,       // 0.32 us
    parameter int READ_PULSES   = 2
) (
    input  logic clk,
    input  logic rst_n,

    input  logic enable,
    input  logic manual,
    input  logic restart,

    input  logic vc_hi,
    input  logic vc_lo,
    input  logic band_busy,
    input  logic band_failed,
    input  logic trim_busy,
    input  logic window_end,

    output logic band_start,
    output logic trim_start,
    output logic trim_ranging,
    output logic band_valid,
    output logic trim_valid,
    output logic track_valid,
    output logic window_valid,
    output logic amplitude_valid,
    output logic duty_valid,
    output logic lock_active,
    output logic trial_start,
    output logic trial_end,
    output logic cal_done,
    output logic cal_failed,

    output logic en_bias,
    output logic en_vco,
    output logic preset,
    output logic div_rst_n,
    output logic wclk,
    output logic aclk,
    output logic dclk
);

    localparam int READ_CYCLES = 2 * READ_PULSES + 2;

    typedef enum logic [3:0] {
        IDLE,
        BIAS,
        VCO,
        SETTLE,
        PRESET,
        LOOP,
        READ,
        NEXT,
        LOCK
    } state_t;

    typedef enum logic [1:0] {
        CENTRE_TRIM,
        BAND_SEARCH,
        LOCK_TRIM,
        CHECK
    } stage_t;

    state_t     state;
    state_t     state_next;
    stage_t     stage;
    stage_t     stage_next;
    logic [8:0] timer;
    logic [8:0] timer_load;
    logic       reading;
    logic       calibrating;
    logic       capture;
    logic       pulse;
    logic [8:0] read_step;
    logic       begin_calibration;
    logic       window_read;
    logic       amplitude_read;
    logic       released;

    function automatic logic [8:0] cycles(input int count);
        return 9'($unsigned(count - 1));
    endfunction

    assign calibrating = state == SETTLE || state == PRESET || state == LOOP || state == READ || state == NEXT;
    assign read_step   = cycles(READ_CYCLES) - timer;
    assign capture     = reading && timer == '0;
    assign pulse       = reading && read_step < cycles(2 * READ_PULSES + 1) && !read_step[0];

    // ========================================================================
    // Next state
    // ========================================================================

    always_comb begin
        state_next = state;
        stage_next = stage;

        if (!enable) begin
            state_next = IDLE;
        end else if (restart && state != IDLE && state != BIAS) begin
            state_next = VCO;
        end else if (manual && calibrating) begin
            state_next = LOCK;
        end else begin
            case (state)
                IDLE:
                    state_next = BIAS;
                BIAS:
                    if (timer == '0) state_next = VCO;
                VCO:
                    if (timer == '0) begin
                        if (manual)
                            state_next = LOCK;
                        else
                            state_next = SETTLE;
                        stage_next = CENTRE_TRIM;
                    end
                SETTLE:
                    if (timer == '0) state_next = READ;
                PRESET:
                    if (timer == '0) state_next = LOOP;
                LOOP:
                    if (timer == '0) state_next = READ;
                READ:
                    if (timer == '0) state_next = NEXT;
                NEXT:
                    case (stage)
                        CENTRE_TRIM:
                            if (trim_busy) begin
                                state_next = SETTLE;
                            end else begin
                                // VCTRL has been preset at the centre band since
                                // the VCO started, so the first trial skips its
                                // preset wait.
                                state_next = LOOP;
                                stage_next = BAND_SEARCH;
                            end
                        BAND_SEARCH:
                            if (band_busy) begin
                                state_next = PRESET;
                            end else begin
                                state_next = SETTLE;
                                stage_next = LOCK_TRIM;
                            end
                        LOCK_TRIM:
                            if (trim_busy)
                                state_next = SETTLE;
                            else if (band_failed)
                                state_next = LOCK;
                            else begin
                                state_next = PRESET;
                                stage_next = CHECK;
                            end
                        default:
                            state_next = LOCK;
                    endcase
                default:
                    state_next = state;
            endcase
        end
    end

    always_comb begin
        case (state_next)
            BIAS:    timer_load = cycles(BIAS_CYCLES);
            VCO:     timer_load = cycles(VCO_CYCLES);
            SETTLE:  timer_load = cycles(SETTLE_CYCLES);
            PRESET:  timer_load = cycles(PRESET_CYCLES);
            LOOP:    timer_load = cycles(LOOP_CYCLES);
            READ:    timer_load = cycles(READ_CYCLES);
            LOCK:    timer_load = cycles(READ_CYCLES);
            default: timer_load = '0;
        endcase
    end

    // ========================================================================
    // State, timer and comparator reads
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            stage   <= CENTRE_TRIM;
            timer   <= '0;
            reading <= 1'b0;
        end else begin
            state <= state_next;
            stage <= stage_next;

            if (state_next != state || begin_calibration) begin
                timer   <= timer_load;
                reading <= state_next == READ;
            end else if (state == LOCK && window_end) begin
                timer   <= timer_load;
                reading <= 1'b1;
            end else if (timer != '0) begin
                timer <= timer - 9'd1;
            end else begin
                reading <= 1'b0;
            end
        end
    end

    // The comparator clocks are registered, so they never glitch, and they
    // stay low outside reads to keep kickback off VCTRL in lock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wclk <= 1'b0;
            aclk <= 1'b0;
            dclk <= 1'b0;
        end else begin
            wclk <= pulse && window_read;
            aclk <= pulse && amplitude_read;
            dclk <= pulse && state == LOCK;
        end
    end

    assign window_read     = state == READ && (stage == BAND_SEARCH || stage == CHECK);
    assign amplitude_read  = state == LOCK || (state == READ && (stage == CENTRE_TRIM || stage == LOCK_TRIM));
    assign window_valid    = capture && window_read;
    assign band_valid      = window_valid && stage == BAND_SEARCH;
    assign amplitude_valid = capture && amplitude_read;
    assign trim_valid      = amplitude_valid && state == READ;
    assign track_valid     = amplitude_valid && state == LOCK && !manual;
    assign duty_valid      = capture && state == LOCK;
    assign lock_active     = state == LOCK;
    assign trial_start     = state_next == LOOP && state != LOOP;
    assign trial_end       = state == LOOP && state_next == READ;

    assign released          = state_next == LOOP || state_next == LOCK;
    assign begin_calibration = state_next == VCO && (state != VCO || restart);
    assign band_start        = begin_calibration;
    assign trim_start        = begin_calibration || (state == NEXT && stage == BAND_SEARCH && stage_next == LOCK_TRIM);
    assign trim_ranging      = !begin_calibration;

    // ========================================================================
    // Analog controls and calibration status
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_bias      <= 1'b0;
            en_vco       <= 1'b0;
            preset       <= 1'b1;
            div_rst_n    <= 1'b0;
            cal_done     <= 1'b0;
            cal_failed   <= 1'b0;
        end else begin
            en_bias <= state_next != IDLE;
            en_vco  <= state_next != IDLE && state_next != BIAS;

            // Reads and the step after them keep the trial's own settings
            if (state_next != READ && state_next != NEXT) begin
                preset    <= !released;
                div_rst_n <= released;
            end

            if (begin_calibration) begin
                cal_done   <= 1'b0;
                cal_failed <= 1'b0;
            end else begin
                if (state == NEXT && state_next == LOCK && !manual)
                    cal_done <= 1'b1;
                if (state == NEXT && stage == BAND_SEARCH && !band_busy && band_failed)
                    cal_failed <= 1'b1;
                if (window_valid && stage == CHECK && (vc_hi || vc_lo))
                    cal_failed <= 1'b1;
            end
        end
    end

endmodule
