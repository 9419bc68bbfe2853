// ----------------------------------------------------------------------------
// pll_band_search.sv    binary band search and window verification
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

    typedef enum logic [1:0] {
        SEARCH,
        VERIFY,
        NEIGHBOUR
    } phase_t;

    phase_t     phase;
    logic [4:0] kept;
    logic [4:0] bit_mask;

    // Reads of the trial that chose the current code
    logic       kept_valid;
    logic       kept_hi;
    logic       kept_lo;

    // Reads of the latest trial found too slow
    logic       rejected_valid;
    logic [4:0] rejected_code;
    logic       rejected_hi;
    logic       rejected_lo;

    // ========================================================================
    // Decision on the chosen code
    // ========================================================================

    // A code below the window (vc_lo) moves to its slower neighbour, which is
    // the latest trial found too slow whenever there was one, so the reads of
    // that trial decide it. A code above the window (vc_hi) needs a trial of
    // its faster neighbour.
    typedef enum logic [1:0] {
        ACCEPT,
        FAIL,
        TRY
    } verdict_t;

    verdict_t   verdict;
    logic [4:0] verdict_code;
    logic [4:0] chosen;
    logic       chosen_known;
    logic       chosen_hi;
    logic       chosen_lo;
    logic       upper_known;
    logic       upper_hi;
    logic       upper_lo;

    always_comb begin
        chosen       = code;
        chosen_known = 1'b1;
        chosen_hi    = vc_hi;
        chosen_lo    = vc_lo;
        upper_known  = rejected_valid && rejected_code == code + 5'd1;
        upper_hi     = rejected_hi;
        upper_lo     = rejected_lo;

        if (phase == SEARCH && vc_mid) begin
            chosen       = kept;
            chosen_known = kept_valid;
            chosen_hi    = kept_hi;
            chosen_lo    = kept_lo;
            upper_known  = 1'b1;
            upper_hi     = vc_hi;
            upper_lo     = vc_lo;
        end

        verdict      = TRY;
        verdict_code = chosen;

        if (!chosen_known) begin
            verdict = TRY;
        end else if (!chosen_hi && !chosen_lo) begin
            verdict = ACCEPT;
        end else if (phase == NEIGHBOUR) begin
            verdict = FAIL;
        end else if (chosen_hi) begin
            if (chosen == 5'd0) begin
                verdict = FAIL;
            end else begin
                verdict_code = chosen - 5'd1;
            end
        end else if (chosen == 5'd31) begin
            verdict = FAIL;
        end else begin
            verdict_code = chosen + 5'd1;
            if (upper_known && !upper_hi && !upper_lo)
                verdict = ACCEPT;
            else if (upper_known)
                verdict = FAIL;
        end
    end

    // ========================================================================
    // Search state
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= SEARCH;
            code           <= CENTRE;
            kept           <= '0;
            bit_mask       <= CENTRE;
            busy           <= 1'b0;
            failed         <= 1'b0;
            kept_valid     <= 1'b0;
            kept_hi        <= 1'b0;
            kept_lo        <= 1'b0;
            rejected_valid <= 1'b0;
            rejected_code  <= '0;
            rejected_hi    <= 1'b0;
            rejected_lo    <= 1'b0;
        end else if (start) begin
            phase          <= SEARCH;
            code           <= CENTRE;
            kept           <= '0;
            bit_mask       <= CENTRE;
            busy           <= 1'b1;
            failed         <= 1'b0;
            kept_valid     <= 1'b0;
            rejected_valid <= 1'b0;
        end else if (result_valid && busy) begin

            // Binary search on vc_mid, MSB first
            if (phase == SEARCH) begin
                if (vc_mid) begin
                    rejected_valid <= 1'b1;
                    rejected_code  <= code;
                    rejected_hi    <= vc_hi;
                    rejected_lo    <= vc_lo;
                end else begin
                    kept       <= code;
                    kept_valid <= 1'b1;
                    kept_hi    <= vc_hi;
                    kept_lo    <= vc_lo;
                end
            end

            if (phase == SEARCH && !bit_mask[0]) begin
                bit_mask <= bit_mask >> 1;
                code     <= (vc_mid ? kept : code) | (bit_mask >> 1);
            end else begin

                // Verification on vc_hi and vc_lo
                case (verdict)
                    ACCEPT: begin
                        code <= verdict_code;
                        busy <= 1'b0;
                    end
                    FAIL: begin
                        code   <= verdict_code;
                        busy   <= 1'b0;
                        failed <= 1'b1;
                    end
                    default: begin
                        code  <= verdict_code;
                        if (chosen_known)
                            phase <= NEIGHBOUR;
                        else
                            phase <= VERIFY;
                    end
                endcase
            end
        end
    end

endmodule
