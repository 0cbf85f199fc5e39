// pw_corr_tb: correlator bench
`timescale 1ns / 1ps

module pw_corr_tb;
    localparam real TCLK  = 125.0;             // 8 MHz
    localparam real TCHIP = 500.0;
    localparam logic [15:0] ADDR = 16'h1234;
`include "pw_corr_window.svh"

    logic clk = 1'b0, rst_n = 1'b0, d = 1'b0;
    logic wake, bit_o, bit_valid, sync;
    always #(TCLK / 2) clk = ~clk;             // rising at 0, 125, ...; falling at 62.5, ...

    pw_corr dut (.clk, .rst_n, .d, .addr(ADDR), .wake, .bit_o, .bit_valid, .sync);

    int unsigned seed = 32'd20261223;
    int failures = 0;
    int wakes = 0;
    int expected_wakes = 0;                    // own frames sent: one wake each
    int sent_own = 0, sent_other = 0;          // frames by kind
    logic [15:0] bits_seen;                    // the primary path's first 16 bits, newest in bit 0
    int nbits = 0;                             // bits decoded; past 16 not held
    logic power_window = 1'b0;                 // the flow's power window (tb/pw_corr_window.svh)

    always @(posedge wake) wakes++;
    always @(negedge clk) if (bit_valid) begin
        if (nbits < 16) bits_seen <= {bits_seen[14:0], bit_o};
        nbits <= nbits + 1;
    end

    real fall_ns = 0.0;

    // level v for dur ns; late falls
    logic last = 1'b0;
    task automatic hold(input logic v, input real dur);
        if (last && !v && fall_ns > 0.0 && fall_ns < dur) begin   // a fall past the level's end: on time
            #(fall_ns) d = 1'b0;
            #(dur - fall_ns);
        end else begin
            d = v;
            #(dur);
        end
        last = v;
    endtask

    task automatic chip(input logic v);
        hold(v, TCHIP);
    endtask

    task automatic idle(input int kind, input int samples);   // 0: all 0, 1: all 1, 2: random
        for (int i = 0; i < samples; i++) begin
            hold((kind == 2) ? logic'($urandom(seed) & 1) : logic'(kind), TCLK);
            seed = seed + 1;
        end
    endtask

    task automatic frame(input logic [15:0] a, input int viol_at);   // viol_at < 0: none
        if (a == ADDR && viol_at < 0) sent_own++;
        else sent_other++;
        chip(1); chip(0); chip(1); chip(0);                          // preamble
        for (int b = 15; b >= 0; b--) begin
            if (b == viol_at) begin chip(1); chip(1); end             // Manchester violation
            else if (a[b]) begin chip(0); chip(1); end
            else begin chip(1); chip(0); end
        end
        chip(0); chip(0);                                            // carrier off: one bit time at 0
    endtask

    // idle, one frame, idle; its checks: wakes exactly 1 or 0, bits exactly the address
    task automatic send(input string name, input int idle_kind, input int idle_len, input int idle_after,
                        input real ph, input logic [15:0] a, input int viol_at, input logic expect_wake,
                        input logic check_bits, inout int fails);
        int w0;
        w0 = wakes;
        nbits = 0;
        bits_seen = '0;
        if (expect_wake) expected_wakes++;
        idle(idle_kind, idle_len);
        frame(a, viol_at);
        idle(idle_kind, idle_after);                                 // the decision
        if (wakes - w0 != int'(expect_wake)) begin
            fails++;
            $display("FAIL %s: idle %0d, phase %0.1f ns, fall %0.1f ns, frame %h, violation at %0d: %0d wakes, expected %0d",
                     name, idle_kind, ph, fall_ns, a, viol_at, wakes - w0, int'(expect_wake));
        end else if (check_bits && nbits > 16) begin
            fails++;
            $display("FAIL %s: idle %0d, phase %0.1f ns: %0d bits decoded, more than a frame's 16",
                     name, idle_kind, ph, nbits);
        end else if (check_bits && (nbits != 16 || bits_seen != a)) begin
            fails++;
            $display("FAIL %s: idle %0d, phase %0.1f ns: %0d bits, %h, expected 16 bits, %h",
                     name, idle_kind, ph, nbits, bits_seen, a);
        end
    endtask

    // at a phase, then realigned to the clock
    task automatic run(input string name, input int idle_kind, input int idle_len, input real ph,
                       input logic [15:0] a, input int viol_at, input logic expect_wake,
                       input logic check_bits, inout int fails);
        #(ph);
        send(name, idle_kind, idle_len, 24, ph, a, viol_at, expect_wake, check_bits, fails);   // 3 us after
        @(posedge clk);
    endtask

    task automatic group_done(input string name, input int n, input int fails);
        $display("case %-44s frames %5d  failures %0d", name, n, fails);
        failures += fails;
    endtask

    real phases[4] = '{0.0, 31.0, 62.0, 94.0};
    real falls[5]  = '{60.0, 100.0, 150.0, 200.0, 250.0};

    initial begin
        int f, n;
        #(TCLK * 2.5) rst_n = 1'b1;
        @(posedge clk);

        // 1. own address after idle all 0, all 1, random, at 4 sample phases (DR1)
        for (int kind = 0; kind < 3; kind++) begin
            f = 0; n = 0;
            for (int p = 0; p < 4; p++) begin
                for (int r = 0; r < 8; r++) begin
                    run("own address", kind, 40 + r, phases[p], ADDR, -1, 1'b1, kind != 2, f);
                    n++;
                end
            end
            group_done($sformatf("own address after idle %s", kind == 0 ? "all 0" : kind == 1 ? "all 1" : "random"), n, f);
        end

        // 2. frames with a Manchester violation: no wake
        f = 0; n = 0;
        for (int kind = 0; kind < 3; kind++)
            for (int p = 0; p < 4; p++)
                for (int v = 0; v < 16; v += 3) begin
                    run("violation", kind, 40, phases[p], ADDR, v, 1'b0, 1'b0, f);
                    n++;
                end
        group_done("frame with a Manchester violation", n, f);

        // 3. late on -> off edges: DET's slow recovery (60, 100 ns) and the
        //    stages' recovery from the -10 dBm clip (150 to 250 ns, finding F1)
        f = 0; n = 0;
        foreach (phases[p]) for (int kind = 0; kind < 3; kind++)
            foreach (falls[k]) begin
                fall_ns = falls[k];
                run($sformatf("late fall %0.0f ns", fall_ns), kind, 40, phases[p], ADDR, -1, 1'b1, kind != 2, f);
                n++;
            end
        fall_ns = 0.0;
        group_done("own address, on -> off edges 60-250 ns late", n, f);

        // 4. second review, case 2: a neighbour's address, our address shifted by one bit
        //    (0x2468 = 0x1234 << 1), after idle whose last samples are 1111 0000
        f = 0; n = 0;
        foreach (phases[p]) begin
            idle(2, 20);
            idle(1, 4); idle(0, 4);
            run("shifted address after 11110000", 0, 0, phases[p], 16'h2468, -1, 1'b0, 1'b0, f);
            n++;
        end
        for (int r = 0; r < 400; r++) begin
            run("shifted address after random idle", 2, 30 + (r % 7), phases[r % 4], 16'h2468, -1, 1'b0, 1'b0, f);
            n++;
        end
        group_done("neighbour 0x2468 (0x1234 shifted one bit)", n, f);

        // 5. second review, case 3: idle ending 1111 0000 1, then our frame
        f = 0; n = 0;
        foreach (phases[p]) begin
            idle(2, 20);
            idle(1, 4); idle(0, 4); idle(1, 1);
            run("idle ends 111100001", 0, 0, phases[p], ADDR, -1, 1'b1, 1'b0, f);
            n++;
        end
        group_done("idle ending 111100001, own address", n, f);

        // 6. the flow's power window: own frames at one period, from CLK rising
        f = 0; n = 0;
        if (PW_IDLE_BEFORE * TCLK + PW_FRAME_NS + PW_IDLE_AFTER * TCLK != PW_PERIOD_NS) begin
            f++;
            $display("FAIL power window: %0d + %0d samples and a %0d ns frame are not its %0d ns period",
                     PW_IDLE_BEFORE, PW_IDLE_AFTER, PW_FRAME_NS, PW_PERIOD_NS);
        end
        power_window = 1'b1;
        for (int r = 0; r < PW_FRAMES; r++) begin
            realtime t0;
            t0 = $realtime;
            send("power window", PW_IDLE_KIND, PW_IDLE_BEFORE, PW_IDLE_AFTER, 0.0, ADDR, -1, 1'b1, 1'b0, f);
            if ($realtime - t0 != real'(PW_PERIOD_NS)) begin
                f++;
                $display("FAIL power window: frame %0d took %0.3f ns, not %0d ns", r, $realtime - t0, PW_PERIOD_NS);
            end
            n++;
        end
        group_done($sformatf("power window, %0d own frames at %0d us", PW_FRAMES, PW_PERIOD_NS / 1000), n, f);
        power_window = 1'b0;
        @(posedge clk);

        // 7. thousands of own frames after random idle
        f = 0; n = 0;
        for (int r = 0; r < 2000; r++) begin
            run("own address after random idle", 2, 17 + (r % 23), phases[r % 4] + real'(r % 5), ADDR, -1, 1'b1, 1'b0, f);
            n++;
        end
        group_done("own address after random idle (2000)", n, f);

        // 8. other addresses after random idle: no wake
        f = 0; n = 0;
        for (int r = 0; r < 500; r++) begin
            logic [15:0] a;
            a = 16'($urandom(seed)); seed++;
            if (a == ADDR) a = ~a;
            run("other address", 2, 30 + (r % 11), phases[r % 4], a, -1, 1'b0, 1'b0, f);
            n++;
        end
        group_done("random other addresses after random idle (500)", n, f);

        // 9. random idle alone: 80,000 samples (10 ms) must not wake
        begin
            int w0;
            f = 0;
            w0 = wakes;
            idle(2, 80000);
            if (wakes != w0) begin
                f++;
                $display("FAIL idle: %0d wakes in 10 ms of random idle", wakes - w0);
            end
            group_done("10 ms of random idle, no wake", 1, f);
        end

        // every wake is an own frame's
        if (wakes != expected_wakes) begin
            failures++;
            $display("FAIL wakes: %0d in all, %0d own frames", wakes, expected_wakes);
        end
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
