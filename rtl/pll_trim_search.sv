// ----------------------------------------------------------------------------
// pll_trim_search.sv    amplitude trim search and tracking in lock
// ----------------------------------------------------------------------------

module pll_trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       ranging,
    input  logic       clear_end,
    input  logic       search_valid,
    input  logic       track_valid,
    input  logic       amp_hi,
    input  logic       amp_lo,
    output logic [4:0] code,
    output logic       range_lo,
    output logic       range_hi,
    output logic       busy,
    output logic       at_end,
    output logic       stepped
);

    localparam logic [4:0] MIDDLE = 5'd16;

    logic [4:0] kept;
    logic [4:0] bit_mask;
    logic [4:0] next_kept;

    assign next_kept = amp_hi ? kept : code;

    // A lock-band search that ends at an end code with the amplitude still
    // outside its band steps the tail and pump references one range (0.5 or
    // 1.5 of 1.0, in pll_bias) and searches again; one step from the middle
    // range at most, so the search always ends.
    logic ranged;
    logic step_up;
    logic step_down;

    assign step_up   = ranged && !range_lo && !range_hi && next_kept == 5'd31 && amp_lo && !amp_hi;
    assign step_down = ranged && !range_lo && !range_hi && next_kept == 5'd0 && amp_hi;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= MIDDLE;
            kept     <= '0;
            bit_mask <= MIDDLE;
            busy     <= 1'b0;
            at_end   <= 1'b0;
            stepped  <= 1'b0;
            ranged   <= 1'b0;
            range_lo <= 1'b0;
            range_hi <= 1'b0;
        end else begin
            stepped <= 1'b0;

            if (clear_end)
                at_end <= 1'b0;

            // Successive approximation, MSB first
            if (start) begin
                code     <= MIDDLE;
                kept     <= '0;
                bit_mask <= MIDDLE;
                busy     <= 1'b1;
                at_end   <= 1'b0;   // the flag tells of the last search, the lock band's
                ranged   <= ranging;
                // the centre-band search starts every calibration at the middle range
                if (!ranging) begin
                    range_lo <= 1'b0;
                    range_hi <= 1'b0;
                end
            end else if (search_valid && busy) begin
                if (!amp_hi && !amp_lo) begin
                    busy <= 1'b0;
                    if (code == 5'd0 || code == 5'd31)
                        at_end <= 1'b1;
                end else if (bit_mask[0] && (step_up || step_down)) begin
                    range_hi <= step_up;
                    range_lo <= step_down;
                    code     <= MIDDLE;
                    kept     <= '0;
                    bit_mask <= MIDDLE;
                end else if (bit_mask[0]) begin
                    code <= next_kept;
                    busy <= 1'b0;
                    if (next_kept == 5'd0 || next_kept == 5'd31)
                        at_end <= 1'b1;
                end else begin
                    kept     <= next_kept;
                    bit_mask <= bit_mask >> 1;
                    code     <= next_kept | (bit_mask >> 1);
                end

            // One LSB toward the band in lock. At an end code the range steps
            // instead, with the code moved to the same tail within one unit
            // (1.0 x (24 + 31) = 1.5 x (24 + 13), 1.5 x 24 = 1.0 x (24 + 12),
            // 1.0 x 24 = 0.5 x (24 + 24), 0.5 x (24 + 31) = 1.0 x (24 + 4)).
            end else if (track_valid) begin
                if (amp_hi && code != 5'd0) begin
                    code    <= code - 5'd1;
                    stepped <= 1'b1;
                end else if (amp_lo && !amp_hi && code != 5'd31) begin
                    code    <= code + 5'd1;
                    stepped <= 1'b1;
                end else if (amp_lo && !amp_hi && !range_hi) begin
                    code     <= range_lo ? 5'd4 : 5'd13;
                    range_lo <= 1'b0;
                    range_hi <= !range_lo;
                    stepped  <= 1'b1;
                end else if (amp_hi && !range_lo) begin
                    code     <= range_hi ? 5'd12 : 5'd24;
                    range_hi <= 1'b0;
                    range_lo <= !range_hi;
                    stepped  <= 1'b1;
                end else if (amp_hi || amp_lo) begin
                    at_end <= 1'b1;
                end
            end
        end
    end

endmodule
