// ----------------------------------------------------------------------------
// pll_regs.sv    control and status registers
// ----------------------------------------------------------------------------

module pll_regs (
    input  logic        clk,
    input  logic        rst_n,

    // Register port
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,

    output logic        enable,
    output logic        manual,
    output logic        auto_recal,
    output logic        restart,
    output logic [4:0]  manual_band,
    output logic [6:0]  manual_trim,

    input  logic [4:0]  band,
    input  logic [6:0]  trim,
    input  logic        locked,
    input  logic        loss,
    input  logic        cal_done,
    input  logic        cal_failed,
    input  logic [12:0] count,
    input  logic        trim_at_end,
    input  logic        trim_stepped,

    input  logic        window_valid,
    input  logic        vc_hi,
    input  logic        vc_lo,
    input  logic        amplitude_valid,
    input  logic        amp_hi,
    input  logic        amp_lo,
    input  logic        duty_valid,
    input  logic        duty_hi
);

    localparam logic [2:0] CTRL     = 3'd0;
    localparam logic [2:0] BAND     = 3'd1;
    localparam logic [2:0] STATUS   = 3'd2;
    localparam logic [2:0] COUNT_LO = 3'd3;
    localparam logic [2:0] COUNT_HI = 3'd4;
    localparam logic [2:0] TRIM     = 3'd5;
    localparam logic [2:0] TRIMSTAT = 3'd6;

    logic loss_sticky;
    logic stepped_sticky;
    logic last_vc_hi;
    logic last_vc_lo;
    logic last_amp_hi;
    logic last_amp_lo;
    logic last_duty_hi;

    // Bits 7:5 are written to no register
    logic unused_wdata;
    assign unused_wdata = ^reg_wdata[7:5];

    // ========================================================================
    // Writes
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b0;
            manual      <= 1'b0;
            auto_recal  <= 1'b0;
            restart     <= 1'b0;
            manual_band <= 5'd16;
            manual_trim <= 7'd16;
        end else begin
            restart <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    CTRL: begin
                        enable     <= reg_wdata[0];
                        manual     <= reg_wdata[1];
                        auto_recal <= reg_wdata[2];
                        restart    <= reg_wdata[3];
                    end
                    BAND:    manual_band <= reg_wdata[4:0];
                    TRIM:    manual_trim <= reg_wdata[6:0];
                    default: ;
                endcase
            end
        end
    end

    // Sticky flags, write 1 to clear. A new event wins over a clear.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loss_sticky    <= 1'b0;
            stepped_sticky <= 1'b0;
        end else begin
            if (loss)
                loss_sticky <= 1'b1;
            else if (reg_we && reg_addr == STATUS && reg_wdata[1])
                loss_sticky <= 1'b0;

            if (trim_stepped)
                stepped_sticky <= 1'b1;
            else if (reg_we && reg_addr == TRIMSTAT && reg_wdata[3])
                stepped_sticky <= 1'b0;
        end
    end

    // ========================================================================
    // Last comparator reads
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_vc_hi   <= 1'b0;
            last_vc_lo   <= 1'b0;
            last_amp_hi  <= 1'b0;
            last_amp_lo  <= 1'b0;
            last_duty_hi <= 1'b0;
        end else begin
            if (window_valid) begin
                last_vc_hi <= vc_hi;
                last_vc_lo <= vc_lo;
            end
            if (amplitude_valid) begin
                last_amp_hi <= amp_hi;
                last_amp_lo <= amp_lo;
            end
            if (duty_valid)
                last_duty_hi <= duty_hi;
        end
    end

    // ========================================================================
    // Reads
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                CTRL:     reg_rdata <= {5'd0, auto_recal, manual, enable};
                BAND:     reg_rdata <= {3'd0, band};
                STATUS:   reg_rdata <= {1'b0, last_vc_lo, last_vc_hi, last_duty_hi,
                                        cal_failed, cal_done, loss_sticky, locked};
                COUNT_LO: reg_rdata <= count[7:0];
                COUNT_HI: reg_rdata <= {3'd0, count[12:8]};
                TRIM:     reg_rdata <= {1'b0, trim};
                TRIMSTAT: reg_rdata <= {4'd0, stepped_sticky, trim_at_end, last_amp_lo, last_amp_hi};
                default:  reg_rdata <= '0;
            endcase
        end
    end

endmodule
