// ----------------------------------------------------------------------------
// pll_trim_search.sv    amplitude trim search and tracking in lock
// ----------------------------------------------------------------------------

module pll_trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       clear_end,
    input  logic       search_valid,
    input  logic       track_valid,
    input  logic       amp_hi,
    input  logic       amp_lo,
    output logic [4:0] code,
    output logic       busy,
    output logic       at_end,
    output logic       stepped
);

    localparam logic [4:0] MIDDLE = 5'd16;

    logic [4:0] kept;
    logic [4:0] bit_mask;
    logic [4:0] next_kept;

    assign next_kept = amp_hi ? kept : code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= MIDDLE;
            kept     <= '0;
            bit_mask <= MIDDLE;
            busy     <= 1'b0;
            at_end   <= 1'b0;
            stepped  <= 1'b0;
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
            end else if (search_valid && busy) begin
                if (!amp_hi && !amp_lo) begin
                    busy <= 1'b0;
                    if (code == 5'd0 || code == 5'd31)
                        at_end <= 1'b1;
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

            // One LSB toward the band in lock
            end else if (track_valid) begin
                if (amp_hi && code != 5'd0) begin
                    code    <= code - 5'd1;
                    stepped <= 1'b1;
                end else if (amp_lo && !amp_hi && code != 5'd31) begin
                    code    <= code + 5'd1;
                    stepped <= 1'b1;
                end else if (amp_hi || amp_lo) begin
                    at_end <= 1'b1;
                end
            end
        end
    end

endmodule
