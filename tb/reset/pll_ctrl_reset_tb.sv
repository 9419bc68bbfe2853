// ----------------------------------------------------------------------------
// pll_ctrl_reset_tb.sv    unknown outputs of pll_ctrl after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

    localparam int SEED = 7;

    logic       ref_clk = 1'b0;
    logic       fb_clk  = 1'b0;
    logic       rst_n;
    logic       vc_hi;
    logic       vc_mid;
    logic       vc_lo;
    logic       amp_hi;
    logic       amp_lo;
    logic       duty_hi;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;

    logic [4:0] band;
    logic [4:0] trim;
    logic       rng_lo;
    logic       rng_hi;
    logic       preset;
    logic       div_rst_n;
    logic       en_bias;
    logic       en_vco;
    logic       wclk;
    logic       aclk;
    logic       dclk;
    logic [7:0] reg_rdata;

    pll_ctrl dut (.*);

    // ========================================================================
    // Clocks
    // ========================================================================

    // Feedback is slightly off the reference so that its edges walk
    // through every phase of the logic clock.
    always #4.0   ref_clk = ~ref_clk;
    always #4.003 fb_clk  = ~fb_clk;

    // ========================================================================
    // Output check
    // ========================================================================

    localparam int OUTPUTS = 12;

    logic [OUTPUTS-1:0] unknown;
    string              names [OUTPUTS] = '{"band", "trim", "rng_lo", "rng_hi", "preset", "div_rst_n",
                                            "en_bias", "en_vco", "wclk", "aclk", "dclk", "reg_rdata"};

    task automatic check(input string when);
        logic [OUTPUTS-1:0] now;
        now = {$isunknown(band), $isunknown(trim), $isunknown(rng_lo), $isunknown(rng_hi),
               $isunknown(preset), $isunknown(div_rst_n),
               $isunknown(en_bias), $isunknown(en_vco), $isunknown(wclk), $isunknown(aclk),
               $isunknown(dclk), $isunknown(reg_rdata)};
        for (int i = 0; i < OUTPUTS; i++)
            if (now[OUTPUTS-1-i])
                $display("%s unknown %s", names[i], when);
        unknown = unknown | now;
    endtask

    task automatic randomise_inputs;
        {vc_hi, vc_mid, vc_lo, amp_hi, amp_lo, duty_hi} = 6'($urandom);
        reg_addr  = 3'($urandom);
        reg_wdata = 8'($urandom);
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================

    int errors;
    int seed;

    initial begin
        unknown = '0;
        seed    = SEED;
        void'($urandom(seed));

        // Reset with every input unknown
        {vc_hi, vc_mid, vc_lo, amp_hi, amp_lo, duty_hi} = 'x;
        {reg_addr, reg_wdata, reg_we} = 'x;
        rst_n = 1'bx;
        #3  rst_n = 1'b0;
        repeat (10) @(posedge ref_clk);
        #1 check("in reset");

        // Release with random inputs and no register writes
        randomise_inputs();
        reg_we = 1'b0;
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (12) begin
            @(negedge ref_clk);
            randomise_inputs();
        end
        check("after release");

        errors = 0;
        for (int i = 0; i < OUTPUTS; i++)
            errors += unknown[i];
        $display("unknown_outputs = %0d", errors);
        if (errors > 0)
            $fatal(1, "pll_ctrl drives unknown outputs after reset");
        $finish;
    end

endmodule
