// puffwake model bench: frames through the model and pw_corr
`timescale 1ns / 1ps

module pw_rx_model_tb;
    import pw_params::*;

    localparam real TCLK  = 125.0;          // 8 MHz
    localparam real TCHIP = 500.0;
    localparam real TEDGE = 10.0;           // envelope edge
    localparam real T0    = 0.3;            // stimulus offset: off every step and CLK edge
    localparam real TAIL  = 2000.0;         // a frame's wake window after its last chip
    localparam logic [15:0] ADDR = 16'hB2A5;

    // run control (plusargs)
    int    n_own = 25;                      // own frames a level, each order
    int    n_other = 5;                     // other addresses a level, each order
    real   lv_lo = -40.0, lv_hi = -10.0, lv_step = 5.0;
    int    orders = 2;                      // 1: rising; 2: rising, then falling
    real   rec_ns = 5000.0;                 // gap after a strong frame (falls > 10 dB)
    int    rec_pairs = 0;                   // strong-weak pairs at rec_ns
    int    rec_burst = 0;                   // 1: the strong one is the transistor burst (chips 1010 0110)
    real   rec_hi = -10.0, rec_lo = -40.0;
    int    ber_frames = 0;                  // own frames at ber_dbm
    real   ber_dbm = -45.0;
    real   idle_us = 0.0;                   // idle noise alone
    real   vos_mv = 0.0;
    int    neighbour = 0;                   // other address = ADDR shifted one bit
    int    do_amp = 1;
    int    seed = 1;
    int    edges = 0;                       // one -10 dBm burst, DOUT edges
    int    noise = 1;                       // noise samples on
    real   edge_ns = 0.0;                   // CLK phase of the -10 dBm burst
    int    dump = 0;                        // VCD of the chain
    int    verbose = 0;                     // 1: a line a frame; 2: and its samples

    logic step = 1'b0, clk = 1'b1, rst_n = 1'b0;   // CLK rises at k TCLK
    real  pin_dbm = -40.0, env = 0.0, env_tgt = 0.0, vos = 0.0;
    logic noise_on = 1'b0;
    real  det, out1, p2, bb;
    logic dout, wake, bit_o, bit_valid, sync;

    // steps rise at DT/2 + k DT
    always #(DT * 1e9 / 2.0) step = ~step;
    always #(TCLK / 2.0) clk = ~clk;

    // envelope: linear edges of TEDGE, half a step before the chain reads it
    always @(negedge step) begin
        if (env < env_tgt) env = (env + DT * 1e9 / TEDGE > env_tgt) ? env_tgt : env + DT * 1e9 / TEDGE;
        else if (env > env_tgt) env = (env - DT * 1e9 / TEDGE < env_tgt) ? env_tgt : env - DT * 1e9 / TEDGE;
    end

    pw_rx_model rx (.step, .clk, .pin_dbm, .env, .vos, .noise_on, .det, .out1, .p2, .bb, .dout);
    pw_corr corr (.clk, .rst_n, .d(dout), .addr(ADDR), .wake, .bit_o, .bit_valid, .sync);

    // wakes in and out of the frames' windows
    int   wakes = 0, wakes_out = 0;
    logic in_win = 1'b0;
    always @(posedge wake) begin
        wakes++;
        if (!in_win) wakes_out++;
    end

    // the correlator's decoded bits in a frame's window, by their slot
    real  t_frame = 0.0;
    logic got[0:15], val[0:15];
    always @(posedge clk) if (in_win && bit_valid) begin : slot
        int i;
        // bit i ends at t_frame + (6 + 2 i) TCHIP; its strobe within -1/2..3/2 chips of it
        i = $rtoi(($realtime - t_frame - 4.0 * TCHIP + TCHIP / 2.0) / (2.0 * TCHIP)) - 1;
        if (i >= 0 && i < 16) begin
            got[i] = 1'b1;
            val[i] = bit_o;
        end
    end

    // DOUT as the correlator samples it (CLK falling), for verbose 2
    logic smp_d[0:511];
    int   nsmp = 0;
    always @(negedge clk) if (in_win && nsmp < 512) begin
        smp_d[nsmp] = dout;
        nsmp++;
    end

    function automatic int urand(input int n);  // 0..n-1
        return $unsigned($random(seed)) % n;
    endfunction

    task automatic chip(input logic v);
        env_tgt = v ? 1.0 : 0.0;
        #(TCHIP);
    endtask

    // a frame, its window and its counts; gap_ns of idle before it
    task automatic frame(input real dbm, input logic ours, input real gap_ns,
                         output int fail, output int biterr);
        logic [15:0] a;
        int w0;
        a = ours ? ADDR : (neighbour ? {ADDR[14:0], ~ADDR[0]} : 16'($random(seed)));
        if (!ours && a == ADDR) a = ~ADDR;
        #(gap_ns - TAIL);
        pin_dbm = dbm;
        w0 = wakes; in_win = 1'b1; nsmp = 0; t_frame = $realtime;
        for (int i = 0; i < 16; i++) begin got[i] = 1'b0; val[i] = 1'b0; end
        chip(1); chip(0); chip(1); chip(0);             // preamble
        for (int i = 15; i >= 0; i--) begin              // Manchester, 0 = chips 10
            chip(~a[i]);
            chip(a[i]);
        end
        env_tgt = 0.0;
        #(TAIL);
        in_win = 1'b0;
        fail = ours ? (wakes - w0 != 1) : (wakes - w0 != 0);
        biterr = 0;                                      // a slot without its bit is an error
        if (ours) for (int i = 0; i < 16; i++) biterr += !got[i] || (val[i] != a[15 - i]);
        if (verbose) $display("frame dbm %0.1f addr %h ours %0d wakes %0d bit_errors %0d",
                              dbm, a, ours, wakes - w0, biterr);
        if (verbose > 1) begin
            $write("samples");
            for (int k = 0; k < nsmp; k++) begin
                if (k % 4 == 0) $write(" ");
                $write("%0d", smp_d[k]);
            end
            $write("\n");
        end
    endtask

    // idle between frames of a level: 2 to 6 us after the last chip, whole ns
    function automatic real gap_rand();
        return 2000.0 + urand(4001);
    endfunction

    // one level: own and other frames, others spread evenly
    task automatic level(input real dbm, input string order, input real first_gap);
        int f, be, fails, bits, n;
        fails = 0; bits = 0; n = n_own + n_other;
        for (int k = 0; k < n; k++) begin
            logic ours;
            ours = ((k + 1) * n_other) / n == (k * n_other) / n;
            frame(dbm, ours, k == 0 ? first_gap : gap_rand(), f, be);
            fails += f;
            bits += be;
        end
        $display("level %0.1f order %s frames %0d own %0d errors %0d biterr %0d bits %0d",
                 dbm, order, n, n_own, fails, bits, 16 * n_own);
    endtask

    // a strong own frame, then the gap to the next level's first frame
    task automatic lead(input real dbm, input real next_dbm, output real gap);
        int f, be;
        frame(dbm, 1'b1, gap_rand(), f, be);
        gap = (dbm - next_dbm > 10.0 + 1e-9) ? rec_ns : gap_rand();
        $display("lead %0.1f before %0.1f gap_ns %0.1f errors %0d biterr %0d", dbm, next_dbm, gap, f, be);
    endtask

    // BB's step before the droop, as the transistor run reads it
    task automatic amplitude(output real amp_mv);
        real bb0, b1, b2, s1, s2;
        noise_on = 1'b0;
        pin_dbm = -40.0;
        #(140.0); bb0 = bb;
        #(10.0); env_tgt = 1.0;
        #(150.0); b1 = bb;
        #(300.0); b2 = bb;
        s1 = bb0 - b1; s2 = bb0 - b2;
        amp_mv = (s1 + (s1 - s2) * 145.0 / 300.0) * 1000.0;
        env_tgt = 0.0;
    endtask

    real amp, g, t_edge = 0.0;
    int  f1, f2, b1, b2, e_lead, e_weak, e_ber, be_ber;
    initial begin
        void'($value$plusargs("own=%d", n_own));
        void'($value$plusargs("other=%d", n_other));
        void'($value$plusargs("lo=%f", lv_lo));
        void'($value$plusargs("hi=%f", lv_hi));
        void'($value$plusargs("lstep=%f", lv_step));
        void'($value$plusargs("orders=%d", orders));
        void'($value$plusargs("rec_ns=%f", rec_ns));
        void'($value$plusargs("rec_pairs=%d", rec_pairs));
        void'($value$plusargs("rec_burst=%d", rec_burst));
        void'($value$plusargs("rec_hi=%f", rec_hi));
        void'($value$plusargs("rec_lo=%f", rec_lo));
        void'($value$plusargs("ber_frames=%d", ber_frames));
        void'($value$plusargs("ber_dbm=%f", ber_dbm));
        void'($value$plusargs("idle_us=%f", idle_us));
        void'($value$plusargs("vos_mv=%f", vos_mv));
        void'($value$plusargs("neighbour=%d", neighbour));
        void'($value$plusargs("amp=%d", do_amp));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("edges=%d", edges));
        void'($value$plusargs("noise=%d", noise));
        void'($value$plusargs("edge_ns=%f", edge_ns));
        void'($value$plusargs("dump=%d", dump));
        void'($value$plusargs("verbose=%d", verbose));
        if (dump) begin
            $dumpfile("pw_rx_model.vcd");
            $dumpvars(dump > 1 ? 0 : 1, pw_rx_model_tb);
        end
        if (rec_ns < TAIL || $rtoi(rec_ns) != rec_ns) begin
            $display("error: rec_ns %0.3f is not a whole number of ns >= %0.0f", rec_ns, TAIL);
            $finish;
        end
        #(T0);
        vos = vos_mv * 1e-3;

        if (do_amp) begin
            amplitude(amp);
            $display("amp_mv %0.3f", amp);
            #(20000.0);
        end
        if (edges) begin
            // the transistor burst's envelope at -10 dBm: chips 1010 0110,
            // starting on a CLK rising edge (+ T0), or edge_ns before one
            pin_dbm = -10.0;
            noise_on = 1'b0;
            rst_n = 1'b1;
            #(TCHIP - ($realtime - T0 - TCHIP * $floor(($realtime - T0) / TCHIP)));
            if (edge_ns > 0.0) #(TCLK - edge_ns);
            t_edge = $realtime;
            chip(1); chip(0); chip(1); chip(0); chip(0); chip(1); chip(1); chip(0);
            env_tgt = 0.0;
            #(2000.0);
            $display("done");
            $finish;
        end
        noise_on = noise != 0;
        #(20000.0);                         // settle with noise
        rst_n = 1'b1;
        #(1000.0);
        if (idle_us > 0.0) begin
            in_win = 1'b0;
            #(idle_us * 1000.0);
            $display("idle_wakes %0d us %0.1f", wakes_out, idle_us);
        end
        if (n_own + n_other > 0) begin
            for (real l = lv_lo; l <= lv_hi + 1e-9; l = l + lv_step) level(l, "rise", gap_rand());
            // falling: the top level again, then each level entered from a top-level frame
            if (orders > 1) begin
                level(lv_hi, "fall", gap_rand());
                for (real l = lv_hi - lv_step; l >= lv_lo - 1e-9; l = l - lv_step) begin
                    lead(lv_hi, l, g);
                    level(l, "fall", g);
                end
            end
        end
        if (rec_pairs > 0) begin
            e_lead = 0; e_weak = 0;
            for (int k = 0; k < rec_pairs; k++) begin
                if (rec_burst) begin
                    // the burst up to the end of its last on chip, then the frame's tail
                    #(gap_rand() - TAIL);
                    pin_dbm = rec_hi;
                    chip(1); chip(0); chip(1); chip(0); chip(0); chip(1); chip(1);
                    env_tgt = 0.0;
                    #(TAIL);
                    f1 = 0;
                end else
                    frame(rec_hi, 1'b1, gap_rand(), f1, b1);
                frame(rec_lo, 1'b1, rec_ns, f2, b2);
                e_lead += f1; e_weak += f2;
            end
            $display("recovery %0.1f %0.1f gap_ns %0.1f pairs %0d errors_lead %0d errors_weak %0d",
                     rec_hi, rec_lo, rec_ns, rec_pairs, e_lead, e_weak);
            if (rec_burst) $display("recovery_lead burst");
        end
        if (ber_frames > 0) begin
            e_ber = 0; be_ber = 0;
            for (int k = 0; k < ber_frames; k++) begin
                frame(ber_dbm, 1'b1, gap_rand(), f1, b1);
                e_ber += f1; be_ber += b1;
            end
            $display("ber %0.1f frames %0d errors %0d biterr %0d bits %0d", ber_dbm, ber_frames,
                     e_ber, be_ber, 16 * ber_frames);
        end
        $display("stray_wakes %0d", wakes_out);
        $display("done");
        $finish;
    end

    // DOUT's edges for the comparison with the transistor burst (DR11)
    always @(dout) if (edges && t_edge > 0.0) $display("dout_edge %0.3f %0d", $realtime - t_edge, dout);
endmodule
