// puffwake model bench: frames through the model and pw_corr
`timescale 1ns / 1ps

module pw_rx_model_tb;
    import pw_params::*;

    localparam real TCLK  = 125.0;          // 8 MHz
    localparam real TCHIP = 500.0;
    localparam real TEDGE = 10.0;           // envelope edge
    localparam logic [15:0] ADDR = 16'hB2A5;

    // run control (plusargs)
    int    n_frames = 20;                   // frames a level
    real   lv_lo = -40.0, lv_hi = -10.0, lv_step = 5.0;
    int    ber_frames = 0;                  // frames at ber_dbm
    real   ber_dbm = -45.0;
    real   idle_us = 0.0;                   // idle noise alone
    real   vos_mv = 0.0;
    int    other_pct = 50;                  // frames for another address, %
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

    always #(DT * 1e9 / 2.0) step = ~step;
    always #(TCLK / 2.0) clk = ~clk;

    // envelope: linear edges of TEDGE
    always @(posedge step) begin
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

    // DOUT as the correlator samples it (CLK falling), during a frame
    real  smp_t[0:511];
    logic smp_d[0:511];
    int   nsmp = 0;
    always @(negedge clk) if (in_win && nsmp < 512) begin
        smp_t[nsmp] = $realtime;
        smp_d[nsmp] = dout;
        nsmp++;
    end

    // bit errors of an aligned reader: each chip from its late samples 1..3
    // (as pw_corr decides), at the best of 5 delays of 0..250 ns
    function automatic int genie_errs(input real t0, input logic [15:0] a);
        int best_e = 17 * 16, e, j, ones;
        logic c0, c1;
        for (int dl = 0; dl < 5; dl++) begin
            e = 0;
            for (int i = 15; i >= 0; i--) begin
                for (int h = 0; h < 2; h++) begin
                    ones = 0;
                    j = 0;
                    for (int k = 0; k < nsmp; k++)
                        if (smp_t[k] >= t0 + (4 + 2 * (15 - i) + h) * TCHIP + dl * TCLK / 2.0 &&
                            smp_t[k] <  t0 + (5 + 2 * (15 - i) + h) * TCHIP + dl * TCLK / 2.0) begin
                            if (j >= 1 && j <= 3) ones += smp_d[k];
                            j++;
                        end
                    if (h == 0) c0 = ones >= 2; else c1 = ones >= 2;
                end
                e += (c0 == c1) || (c1 != a[i]);
            end
            if (e < best_e) best_e = e;
        end
        return best_e;
    endfunction

    task automatic chip(input logic v);
        env_tgt = v ? 1.0 : 0.0;
        #(TCHIP);
    endtask

    task automatic frame(input logic [15:0] a);
        chip(1); chip(0); chip(1); chip(0);             // preamble
        for (int i = 15; i >= 0; i--) begin              // Manchester, 0 = chips 10
            chip(~a[i]);
            chip(a[i]);
        end
        env_tgt = 0.0;
    endtask

    // one level: frames after random idle gaps, at random phases
    task automatic level(input real dbm, input int n, output int err, output int biterr, output int nours);
        int w0, fails, be;
        logic [15:0] a;
        logic ours;
        real gap, t_frame;
        err = 0; biterr = 0; nours = 0;
        pin_dbm = dbm;
        for (int f = 0; f < n; f++) begin
            gap = 2000.0 + ($urandom(seed) % 4000) + ($urandom(seed) % 1000) / 1000.0;
            seed = seed + 1;
            #(gap);
            ours = ($urandom(seed) % 100) >= other_pct;
            seed = seed + 1;
            a = ours ? ADDR : (neighbour ? {ADDR[14:0], ~ADDR[0]} : 16'($urandom(seed)));
            seed = seed + 1;
            if (!ours && a == ADDR) a = ~ADDR;
            w0 = wakes; in_win = 1'b1; nsmp = 0; t_frame = $realtime;
            frame(a);
            #(2 * 2 * TCHIP);
            in_win = 1'b0;
            fails = ours ? (wakes - w0 != 1) : (wakes - w0 != 0);
            err += fails;
            be = ours ? genie_errs(t_frame, a) : 0;
            if (ours) begin
                nours++;
                biterr += be;
            end
            if (verbose) $display("frame %0d dbm %0.1f addr %h ours %0d wakes %0d bit_errors %0d", f, dbm, a, ours, wakes - w0, be);
            if (verbose > 1) begin
                $write("samples");
                for (int k = 0; k < nsmp; k++) begin
                    if (k % 4 == 0) $write(" ");
                    $write("%0d", smp_d[k]);
                end
                $write("\n");
            end
        end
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

    int  err, biterr, nours;
    real amp;
    real t_edge = 0.0;
    initial begin
        void'($value$plusargs("frames=%d", n_frames));
        void'($value$plusargs("lo=%f", lv_lo));
        void'($value$plusargs("hi=%f", lv_hi));
        void'($value$plusargs("lstep=%f", lv_step));
        void'($value$plusargs("ber_frames=%d", ber_frames));
        void'($value$plusargs("ber_dbm=%f", ber_dbm));
        void'($value$plusargs("idle_us=%f", idle_us));
        void'($value$plusargs("vos_mv=%f", vos_mv));
        void'($value$plusargs("other_pct=%d", other_pct));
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
        vos = vos_mv * 1e-3;

        if (do_amp) begin
            amplitude(amp);
            $display("amp_mv %0.3f", amp);
            #(20000.0);
        end
        if (edges) begin
            // the transistor burst's envelope at -10 dBm: chips 1010 0110 from 0.5 us
            pin_dbm = -10.0;
            noise_on = 1'b0;
            rst_n = 1'b1;
            #(TCHIP - ($realtime - TCHIP * $floor($realtime / TCHIP)));
            // chips start on a CLK rising edge, or edge_ns before one
            // (the transistor burst's clk_ns)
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
        if (n_frames > 0)
            for (real l = lv_lo; l <= lv_hi + 1e-9; l = l + lv_step) begin
                level(l, n_frames, err, biterr, nours);
                $display("level %0.1f frames %0d errors %0d biterr %0d bits %0d", l, n_frames, err, biterr, 16 * nours);
            end
        if (ber_frames > 0) begin
            other_pct = 0;
            level(ber_dbm, ber_frames, err, biterr, nours);
            $display("ber %0.1f frames %0d errors %0d biterr %0d bits %0d", ber_dbm, ber_frames,
                     err, biterr, 16 * nours);
        end
        $display("stray_wakes %0d", wakes_out);
        $display("done");
        $finish;
    end

    // DOUT's edges for the comparison with the transistor burst (DR11)
    always @(dout) if (edges && t_edge > 0.0) $display("dout_edge %0.3f %0d", $realtime - t_edge, dout);
endmodule
