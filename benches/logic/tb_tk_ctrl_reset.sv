// ------------------------------------------------------------------------
// tb_tk_ctrl_reset.sv  Unknown outputs after reset (Icarus)
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_tk_ctrl_reset;

    localparam real PERIOD_NS = 80.0;

    // Every input starts unknown and the clock is held, so the outputs can
    // only become known through the asynchronous reset.
    logic        clk = 1'b0;
    logic        rst_n;
    logic        recal;
    logic        start;
    logic [59:0] challenge;
    logic        q;
    logic [59:0] seln;
    logic        cal, caln;
    logic [5:0]  trimp, trimn;
    logic        response, valid, busy, cal_done, cal_rail, err, clk_en;
    bit          running = 1'b0;
    integer      seed = 7;

    tk_ctrl dut (.*);

    always #(PERIOD_NS / 2) if (running) clk = ~clk;

    // comparator stand-in, firing only on enabled edges
    always @(posedge clk) if (clk_en === 1'b1) #1 q <= 1'($dist_uniform(seed, 0, 1));

    // ====================================================================
    // Unknown monitor
    // ====================================================================

    logic [11:0] ever_unknown = '0;
    bit          armed = 1'b0;
    int          checks = 0;

    task automatic sample();
        logic [11:0] now;
        now = {^seln === 1'bx, ^cal === 1'bx, ^caln === 1'bx, ^trimp === 1'bx, ^trimn === 1'bx,
               ^response === 1'bx, ^valid === 1'bx, ^busy === 1'bx,
               ^cal_done === 1'bx, ^cal_rail === 1'bx, ^err === 1'bx, ^clk_en === 1'bx};
        if (now != '0) $display("unknown outputs at %0t ns: %b", $time, now);
        ever_unknown |= now;
        checks++;
    endtask

    always @(negedge clk) if (armed) #1 sample();

    function automatic int count_ones(input logic [11:0] bits);
        int n = 0;
        foreach (bits[i]) n += bits[i];
        return n;
    endfunction

    // ====================================================================
    // Sequence
    // ====================================================================

    initial begin
        // reset with the clock stopped
        #10 rst_n = 1'b0;
        #1;
        armed = 1'b1;
        sample();

        // clock with unknown requests
        running = 1'b1;
        repeat (4) @(posedge clk);

        // release and calibrate
        recal     = 1'b0;
        start     = 1'b0;
        challenge = '0;
        #5 rst_n = 1'b1;
        wait (busy === 1'b0);
        repeat (2) @(posedge clk);

        // one response, then reset in the middle of the next
        challenge = 60'hF0F_0000_0000_0F0F;
        start = 1'b1;
        @(posedge clk);
        start = 1'b0;
        wait (valid === 1'b1);
        @(posedge clk);
        challenge = 60'h1;
        start = 1'b1;
        @(posedge clk);
        start = 1'b0;
        repeat (10) @(posedge clk);
        #13;
        rst_n     = 1'b0;
        recal     = 1'bx;
        start     = 1'bx;
        challenge = 'x;
        #1 sample();
        repeat (3) @(posedge clk);
        recal     = 1'b0;
        start     = 1'b0;
        challenge = '0;
        rst_n     = 1'b1;

        // reset in the middle of the calibration that follows
        repeat (60) @(posedge clk);
        #21;
        rst_n     = 1'b0;
        recal     = 1'bx;
        start     = 1'bx;
        challenge = 'x;
        #1 sample();
        repeat (2) @(posedge clk);
        recal     = 1'b0;
        start     = 1'b0;
        challenge = '0;
        rst_n     = 1'b1;
        wait (busy === 1'b0);
        repeat (2) @(posedge clk);

        $display("checks = %0d", checks);
        $display("reset_unknown_outputs = %0d", count_ones(ever_unknown));
        $finish;
    end

    initial begin
        #5ms;
        $display("FAIL: time-out");
        $finish;
    end

endmodule
