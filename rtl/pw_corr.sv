// pw_corr: preamble correlator and address match
`timescale 1ns / 1ps

module pw_corr #(
    parameter int NP = 3                       // candidate paths
) (
    input  logic        clk,                   // 8 MHz, the comparator's clock
    input  logic        rst_n,                 // asynchronous, active low
    input  logic        d,                     // comparator decision, 1 = carrier on
    input  logic [15:0] addr,                  // this receiver's address
    output logic        wake,                  // one bit time after a match
    output logic        bit_o,                 // primary path's bit
    output logic        bit_valid,             // one CLK period a bit
    output logic        sync                   // a primary path is live
);
    localparam logic [15:0] TEMPLATE = 16'b1111_0000_1111_0000;  // oldest sample first
    localparam logic [15:0] TMASK    = 16'b1111_0011_1111_0011;  // compared: not an off chip's first two samples (late falls)

    logic        clk_n;                        // samples on CLK falling
    assign clk_n = ~clk;

    logic [15:0] win;                          // last 16 samples, newest in bit 0
    logic [15:0] win_n;
    logic [4:0]  errs;                         // disagreements with the template, under TMASK
    logic        match;

    assign win_n = {win[14:0], d};

    always_comb begin
        errs = '0;
        for (int i = 0; i < 16; i++) errs = errs + 5'(TMASK[i] & (win_n[i] ^ TEMPLATE[i]));
    end
    assign match = (errs <= 5'd1);             // framed; 2 would frame two samples early after idle 1

    // ---------------------------------------------------------------- paths
    logic [NP-1:0] live, bv, bd, wk;
    logic [NP-1:0] start;
    logic [1:0]    st;                         // a start one, two samples ago

    always_comb begin
        logic taken;
        start = '0;
        taken = |st;                           // the same preamble, a sample or two later
        for (int i = 0; i < NP; i++) begin
            if (match && !taken && !live[i]) begin
                start[i] = 1'b1;
                taken = 1'b1;
            end
        end
    end

    for (genvar i = 0; i < NP; i++) begin : g_path
        pw_corr_path u_path (
            .clk(clk_n), .rst_n, .smp(d), .hist(win[2:0]), .start(start[i]), .addr,
            .live(live[i]), .bit_v(bv[i]), .bit_d(bd[i]), .wake_p(wk[i])
        );
    end

    // ---------------------------------------------------------------- primary path and outputs
    localparam int PW = (NP > 1) ? $clog2(NP) : 1;
    logic [PW-1:0] prim;
    logic          prim_ok;
    logic [2:0]    wake_cnt;

    always_ff @(posedge clk_n or negedge rst_n) begin
        if (!rst_n) win <= '0;
        else        win <= win_n;
    end

    // clock gate: bits, hand-over, wake; all in reset
    logic out_en, gclk_o;
    assign out_en = !rst_n || bit_valid || wake || (|wk) || (|start) || (|st) ||
                    (prim_ok ? (bv[prim] || !live[prim]) : |(live | start));
    pw_corr_cg u_cg_o (.clk(clk_n), .en(out_en), .gclk(gclk_o));

    always_ff @(posedge gclk_o or negedge rst_n) begin
        if (!rst_n) begin
            st        <= '0;
            prim      <= '0;
            prim_ok   <= 1'b0;
            bit_o     <= 1'b0;
            bit_valid <= 1'b0;
            wake_cnt  <= '0;
            wake      <= 1'b0;
        end else begin
            st <= {st[0], |start};
            // bits of the primary path
            bit_valid <= prim_ok && bv[prim];
            if (prim_ok && bv[prim]) bit_o <= bd[prim];
            // hand-over to the lowest live path
            if (!prim_ok || !live[prim]) begin
                prim_ok <= 1'b0;
                for (int i = NP - 1; i >= 0; i--) begin
                    if (live[i] || start[i]) begin
                        prim    <= PW'(i);
                        prim_ok <= 1'b1;
                    end
                end
            end
            // wake: one bit time (8 CLK periods)
            if (|wk) begin
                wake_cnt <= 3'd7;
                wake     <= 1'b1;
            end else if (wake_cnt != 0) begin
                wake_cnt <= wake_cnt - 3'd1;
            end else begin
                wake <= 1'b0;
            end
        end
    end

    assign sync = prim_ok && live[prim];
endmodule


// pw_corr_path: one candidate path
module pw_corr_path (
    input  logic        clk,                   // CLK inverted
    input  logic        rst_n,
    input  logic        smp,                   // this sample
    input  logic [2:0]  hist,                  // the three samples before, newest in bit 0
    input  logic        start,                 // framed: next sample opens a chip
    input  logic [15:0] addr,
    output logic        live,
    output logic        bit_v,                 // a bit was decoded with this sample
    output logic        bit_d,
    output logic        wake_p                 // a violation followed a 16-bit match
);
    (* fsm_encoding = "none" *)                // two flip-flops, not one-hot
    logic [1:0]  ph;                           // this sample's phase in its chip
    logic        half;                         // 0: first chip of a bit, 1: second
    logic        c0;                           // the first chip of the bit
    logic [15:0] sh;                           // decoded bits, newest in bit 0, behind a marker 1
    logic        full;                         // 16 or more bits: the marker has left sh

    // earlier samples: window taps
    logic h0, h1, h2;
    assign {h2, h1, h0} = hist;

    // chip decision
    logic t, done, chip;                       // t: a rising edge at this sample
    always_comb begin
        t    = smp & ~h0;                      // rising edge: the grid follows these only
        done = 1'b0;
        chip = 1'b0;
        if (ph == 2'd3 && t) begin             // boundary a sample early: samples 0..2
            done = 1'b1;
            chip = (h2 & h1) | (h1 & h0) | (h2 & h0);
        end else if (ph == 2'd3) begin         // chip ends: samples 1..3
            done = 1'b1;
            chip = (h1 & h0) | (h0 & smp) | (h1 & smp);
        end
    end

    // clock gates: Manchester at a chip's end, the window on a bit; all in reset
    logic bit_ok, en_m, en_b, gclk_m, gclk_b;
    assign bit_ok = live && done && half && (c0 != chip);
    assign en_m   = !rst_n || start || (live && done) || bit_v || wake_p;
    assign en_b   = !rst_n || start || bit_ok;
    pw_corr_cg u_cg_m (.clk, .en(en_m), .gclk(gclk_m));
    pw_corr_cg u_cg_b (.clk, .en(en_b), .gclk(gclk_b));

    // chip grid
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ph <= '0;
        else if (start) ph <= 2'd0;
        else if (live) begin
            case (ph)
                2'd0: ph <= 2'd1;
                2'd1: ph <= t ? 2'd1 : 2'd2;                            // a sample late: restart
                2'd2: ph <= 2'd3;
                2'd3: ph <= t ? 2'd1 : 2'd0;                            // a sample early: next chip
            endcase
        end
    end

    // Manchester
    always_ff @(posedge gclk_m or negedge rst_n) begin
        if (!rst_n) begin
            live <= 1'b0; half <= 1'b0; c0 <= 1'b0; bit_v <= 1'b0; wake_p <= 1'b0;
        end else begin
            bit_v  <= 1'b0;
            wake_p <= 1'b0;
            if (start) begin
                live <= 1'b1; half <= 1'b0;
            end else if (live && done) begin
                if (!half) begin
                    c0   <= chip;
                    half <= 1'b1;
                end else begin
                    half <= 1'b0;
                    if (c0 != chip) begin                               // 10 -> 0, 01 -> 1
                        bit_v <= 1'b1;
                    end else begin                                      // violation: the path ends
                        live   <= 1'b0;
                        wake_p <= full && (sh == addr);
                    end
                end
            end
        end
    end

    // address window, clocked on start or a bit
    always_ff @(posedge gclk_b or negedge rst_n) begin
        if (!rst_n) begin
            sh <= '0; full <= 1'b0; bit_d <= 1'b0;
        end else if (start) begin
            sh <= 16'd1; full <= 1'b0;
        end else begin
            sh <= {sh[14:0], chip};
            if (sh[15]) full <= 1'b1;
            bit_d <= chip;
        end
    end
endmodule


// pw_corr_cg: clock gate, sg13g2_lgcp_1 in synthesis
module pw_corr_cg (
    input  logic clk,
    input  logic en,
    output logic gclk
);
`ifdef SYNTHESIS
    sg13g2_lgcp_1 u_lgcp (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
    logic en_l;
    always_latch if (!clk) en_l = en;
    assign gclk = clk & en_l;
`endif
endmodule
