// ----------------------------------------------------------------------------
// pll_band_search.sv    band search, nearest-band pair trial and verification
// ----------------------------------------------------------------------------

module pll_band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       result_valid,
    input  logic       vc_hi,
    input  logic       vc_mid,
    input  logic       vc_lo,
    output logic [4:0] code,
    output logic       busy,
    output logic       failed
);

    localparam logic [4:0] CENTRE = 5'd16;
    localparam logic [4:0] LAST   = 5'd31;

    typedef enum logic {
        SEARCH,
        PAIR
    } phase_t;

    phase_t     phase;
    logic [4:0] bit_mask;

    // Latest trial found too fast (lock point below VCEN)
    logic [4:0] kept;
    logic       kept_valid;
    logic       kept_hi;
    logic       kept_lo;

    // Latest trial found too slow (lock point above VCEN)
    logic [4:0] rejected;
    logic       rejected_valid;
    logic       rejected_hi;
    logic       rejected_lo;

    // ========================================================================
    // End of the binary search
    // ========================================================================

    logic [4:0] fast_code;
    logic       fast_hi;
    logic       fast_lo;

    always_comb begin
        fast_code = code;
        fast_hi   = vc_hi;
        fast_lo   = vc_lo;
        if (vc_mid) begin
            fast_code = kept_valid ? kept : 5'd0;
            fast_hi   = kept_hi;
            fast_lo   = kept_lo;
        end
    end

    // ========================================================================
    // Choice after the pair trial
    // ========================================================================

    // During the pair trial the code alternates between kept and kept + 1
    // every clk cycle, so the loop settles at the mean of their lock points.
    // VC_MID high there puts the slower band further from VCEN than the
    // faster one, so kept is nearer.
    logic [4:0] near_code;
    logic       near_known;
    logic       near_inside;
    logic [4:0] far_code;
    logic       far_known;
    logic       far_inside;
    logic       slow_known;

    assign slow_known = rejected_valid && rejected == kept + 5'd1;

    always_comb begin
        if (vc_mid) begin
            near_code   = kept;
            near_known  = kept_valid;
            near_inside = !kept_hi && !kept_lo;
            far_code    = kept + 5'd1;
            far_known   = slow_known;
            far_inside  = !rejected_hi && !rejected_lo;
        end else begin
            near_code   = kept + 5'd1;
            near_known  = slow_known;
            near_inside = !rejected_hi && !rejected_lo;
            far_code    = kept;
            far_known   = kept_valid;
            far_inside  = !kept_hi && !kept_lo;
        end
    end

    // ========================================================================
    // Search state
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= SEARCH;
            code           <= CENTRE;
            bit_mask       <= CENTRE;
            busy           <= 1'b0;
            failed         <= 1'b0;
            kept           <= '0;
            kept_valid     <= 1'b0;
            kept_hi        <= 1'b0;
            kept_lo        <= 1'b0;
            rejected       <= '0;
            rejected_valid <= 1'b0;
            rejected_hi    <= 1'b0;
            rejected_lo    <= 1'b0;
        end else if (start) begin
            phase          <= SEARCH;
            code           <= CENTRE;
            bit_mask       <= CENTRE;
            busy           <= 1'b1;
            failed         <= 1'b0;
            kept           <= '0;
            kept_valid     <= 1'b0;
            rejected_valid <= 1'b0;
        end else if (busy && phase == SEARCH && result_valid) begin

            // Binary search on vc_mid, MSB first
            if (vc_mid) begin
                rejected       <= code;
                rejected_valid <= 1'b1;
                rejected_hi    <= vc_hi;
                rejected_lo    <= vc_lo;
            end else begin
                kept       <= code;
                kept_valid <= 1'b1;
                kept_hi    <= vc_hi;
                kept_lo    <= vc_lo;
            end

            if (!bit_mask[0]) begin
                bit_mask <= bit_mask >> 1;
                code     <= (vc_mid ? kept : code) | (bit_mask >> 1);
            end else if (fast_code == LAST) begin
                // No slower band to pair with
                busy   <= 1'b0;
                failed <= fast_hi || fast_lo;
            end else begin
                phase <= PAIR;
                kept  <= fast_code;
                code  <= fast_code;
            end

        end else if (busy && phase == PAIR) begin
            if (result_valid) begin
                busy <= 1'b0;

                // A code never tried alone is left to the final window check.
                // A known miss falls back to the other code of the pair, since
                // any further code lies further out on the same side.
                if (!near_known || near_inside) begin
                    code <= near_code;
                end else if (far_known && far_inside) begin
                    code <= far_code;
                end else begin
                    code   <= near_code;
                    failed <= 1'b1;
                end
            end else begin
                code <= code == kept ? kept + 5'd1 : kept;
            end
        end
    end

endmodule
