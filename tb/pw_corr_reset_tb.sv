// Reset test of pw_corr
`timescale 1ns / 1ps

module pw_corr_reset_tb;
    localparam real TCLK = 125.0;              // 8 MHz
    localparam real TCMP = 4.5;                // comparator CLK-to-DOUT
    localparam logic [15:0] ADDR = 16'h1234;

    logic clk = 1'b0, rst_n = 1'b1, d = 1'bx;
    logic [15:0] addr = ADDR;
    logic wake, bit_o, bit_valid, sync;
    always #(TCLK / 2) clk = ~clk;

    pw_corr dut (.clk, .rst_n, .d, .addr, .wake, .bit_o, .bit_valid, .sync);

    int unsigned seed = 32'd20260105;
    int failures = 0;
    int wakes = 0;
    int checks = 0;
    int case_checks = 0;
    logic [3:0] unknown = '0;                  // wake, bit_o, bit_valid, sync
    logic [3:0] case_unknown = '0;
    bit checking = 1'b0;
    string where = "";

    always @(posedge wake) if (wake === 1'b1) wakes++;

    // outputs x or z
    task automatic check();
        logic [3:0] o;
        string names[4] = '{"wake", "bit_o", "bit_valid", "sync"};
        o = {wake, bit_o, bit_valid, sync};
        checks++;
        case_checks++;
        for (int i = 0; i < 4; i++) begin
            if (o[3 - i] !== 1'b0 && o[3 - i] !== 1'b1) begin
                if (!case_unknown[3 - i])
                    $display("FAIL reset: %s is %b at %0.1f ns (%s)", names[i], o[3 - i], $realtime, where);
                case_unknown[3 - i] = 1'b1;
                unknown[3 - i] = 1'b1;
            end
        end
    endtask

    // every CLK edge, 1 ns after
    always @(posedge clk or negedge clk) if (checking) begin
        #1;
        check();
    end
    always @(negedge rst_n) if (checking) begin
        #1;
        check();
    end

    // the comparator: one decision a CLK rising edge
    task automatic smp(input logic v);
        @(posedge clk);
        #(TCMP) d = v;
    endtask

    task automatic idle(input int n);          // random decisions
        for (int i = 0; i < n; i++) begin
            smp(logic'($urandom(seed) & 1));
            seed = seed + 1;
        end
    endtask

    task automatic chip(input logic v);
        repeat (4) smp(v);
    endtask

    // preamble, 16 bits MSB first (0 = 10, 1 = 01), carrier off;
    // stop_after < 16 ends it after that many bits
    task automatic frame(input logic [15:0] a, input int stop_after);
        chip(1); chip(0); chip(1); chip(0);
        for (int b = 15; b >= 0 && (15 - b) < stop_after; b--) begin
            if (a[b]) begin chip(0); chip(1); end
            else begin chip(1); chip(0); end
        end
        if (stop_after >= 16) begin chip(0); chip(0); end
    endtask

    // own frame after release; it must wake
    task automatic own_frame_wakes();
        int w0;
        idle(20);
        w0 = wakes;
        frame(ADDR, 16);
        idle(24);
        if (wakes == w0) begin
            failures++;
            $display("FAIL reset: own frame after release did not wake (%s)", where);
        end
    endtask

    function automatic int ones(input logic [3:0] v);
        return int'(v[0]) + int'(v[1]) + int'(v[2]) + int'(v[3]);
    endfunction

    task automatic case_done(input string name);
        $display("case reset: %-44s checks %4d  outputs unknown %0d", name, case_checks, ones(case_unknown));
        case_checks = 0;
        case_unknown = '0;
    endtask

    // no verdict after a hang
    initial begin
        #(20_000_000);
        $display("reset bench: time-out");
        $finish;
    end

    initial begin
        // 1. power-up: d = x, then reset with d = x and toggling
        repeat (3) @(posedge clk);
        #(20) rst_n = 1'b0;
        checking = 1'b1;
        where = "in reset, d = x";
        repeat (4) @(posedge clk);
        where = "in reset, d toggling";
        repeat (4) smp(1'b1);
        idle(8);
        repeat (4) begin smp(1'b0); smp(1'b1); end
        @(posedge clk);
        #(10) rst_n = 1'b1;                    // away from the sampling (falling) edge
        where = "after release at power-up";
        own_frame_wakes();
        case_done("power-up, d x then toggling");

        // 2. reset in the middle of a frame, released between edges
        where = "mid-frame";
        idle(20);
        frame(ADDR, 6);
        #(31) rst_n = 1'b0;
        where = "in reset, mid-frame";
        chip(0); chip(1); chip(1); chip(0);
        @(negedge clk);
        #(20) rst_n = 1'b1;
        where = "after release mid-frame";
        own_frame_wakes();
        case_done("reset in a frame, d toggling");

        // 3. reset while wake is high
        where = "frame before reset";
        idle(20);
        fork
            begin frame(ADDR, 16); idle(24); end
            begin
                for (int i = 0; i < 400 && wake !== 1'b1; i++) @(negedge clk);
                if (wake !== 1'b1) begin
                    failures++;
                    $display("FAIL reset: own frame before the reset did not wake");
                end
                repeat (2) @(posedge clk);
                #(17) rst_n = 1'b0;
                where = "in reset, wake was high";
                repeat (3) @(posedge clk);
                #(40) rst_n = 1'b1;
                where = "after release during wake";
            end
        join
        own_frame_wakes();
        case_done("reset while wake is high");

        checking = 1'b0;
        // a bench that checked nothing has no verdict
        if (checks < 400) begin
            $display("reset bench: only %0d checks", checks);
            $finish;
        end
        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", ones(unknown));
        $finish;
    end
endmodule
