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

    logic [15:0] win;                          // last 16 samples, newest in bit 0
    logic [15:0] win_n;
    logic [4:0]  errs;                         // disagreements with the template
    logic        match;

    assign win_n = {win[14:0], d};

    always_comb begin
        errs = '0;
        for (int i = 0; i < 16; i++) errs = errs + 5'(win_n[i] ^ TEMPLATE[i]);
    end
    assign match = (errs <= 5'd2);             // framed

    // ---------------------------------------------------------------- paths
    logic [NP-1:0] live, young, bv, bd, wk;
    logic [NP-1:0] start;

    always_comb begin
        logic taken;
        start = '0;
        taken = |(live & young);               // the same preamble, a sample or two later
        for (int i = 0; i < NP; i++) begin
            if (match && !taken && !live[i]) begin
                start[i] = 1'b1;
                taken = 1'b1;
            end
        end
    end

    for (genvar i = 0; i < NP; i++) begin : g_path
        pw_corr_path u_path (
            .clk, .rst_n, .smp(d), .prev(win[0]), .start(start[i]), .addr,
            .live(live[i]), .young(young[i]), .bit_v(bv[i]), .bit_d(bd[i]), .wake_p(wk[i])
        );
    end

    // ---------------------------------------------------------------- primary path and outputs
    localparam int PW = (NP > 1) ? $clog2(NP) : 1;
    logic [PW-1:0] prim;
    logic          prim_ok;
    logic [2:0]    wake_cnt;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            win       <= '0;
            prim      <= '0;
            prim_ok   <= 1'b0;
            bit_o     <= 1'b0;
            bit_valid <= 1'b0;
            wake_cnt  <= '0;
            wake      <= 1'b0;
        end else begin
            win  <= win_n;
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
    input  logic        clk,
    input  logic        rst_n,
    input  logic        smp,                   // this sample
    input  logic        prev,                  // the sample before
    input  logic        start,                 // framed: next sample opens a chip
    input  logic [15:0] addr,
    output logic        live,
    output logic        young,                 // started one or two samples ago
    output logic        bit_v,                 // a bit was decoded with this sample
    output logic        bit_d,
    output logic        wake_p                 // a violation followed a 16-bit match
);
    logic [1:0]  ph;                           // this sample's phase in its chip
    logic [1:0]  age;
    logic        half;                         // 0: first chip of a bit, 1: second
    logic        c0;                           // the first chip of the bit
    logic        s0, s1, s2;                   // this chip's samples at phases 0, 1, 2
    logic [15:0] sh;                           // decoded bits, newest in bit 0
    logic [4:0]  nb;                           // decoded bits, saturating at 16

    assign young = live && (age <= 2'd1);

    // chip decision
    logic t, done, chip;
    always_comb begin
        t    = smp ^ prev;
        done = 1'b0;
        chip = 1'b0;
        if (ph == 2'd3 && t) begin             // boundary a sample early: samples 0..2
            done = 1'b1;
            chip = (s0 & s1) | (s1 & s2) | (s0 & s2);
        end else if (ph == 2'd3) begin         // chip ends: samples 1..3
            done = 1'b1;
            chip = (s1 & s2) | (s2 & smp) | (s1 & smp);
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            live <= 1'b0; ph <= '0; age <= '0; half <= 1'b0; c0 <= 1'b0;
            s0 <= 1'b0; s1 <= 1'b0; s2 <= 1'b0; sh <= '0; nb <= '0;
            bit_v <= 1'b0; bit_d <= 1'b0; wake_p <= 1'b0;
        end else begin
            bit_v  <= 1'b0;
            wake_p <= 1'b0;
            if (start) begin
                live <= 1'b1; ph <= 2'd0; age <= 2'd0; half <= 1'b0;
                sh <= '0; nb <= '0;
            end else if (live) begin
                if (age != 2'd3) age <= age + 2'd1;
                // chip grid
                case (ph)
                    2'd0: begin s0 <= smp; ph <= 2'd1; end
                    2'd1: if (t) begin s0 <= smp; ph <= 2'd1; end      // a sample late: restart
                          else   begin s1 <= smp; ph <= 2'd2; end
                    2'd2: begin s2 <= smp; ph <= 2'd3; end
                    2'd3: if (t) begin s0 <= smp; ph <= 2'd1; end      // a sample early: next chip
                          else   ph <= 2'd0;
                endcase
                // Manchester
                if (done) begin
                    if (!half) begin
                        c0   <= chip;
                        half <= 1'b1;
                    end else begin
                        half <= 1'b0;
                        if (c0 != chip) begin                           // 10 -> 0, 01 -> 1
                            sh    <= {sh[14:0], chip};
                            if (nb != 5'd16) nb <= nb + 5'd1;
                            bit_v <= 1'b1;
                            bit_d <= chip;
                        end else begin                                  // violation: the path ends
                            live   <= 1'b0;
                            wake_p <= (nb == 5'd16) && (sh == addr);
                        end
                    end
                end
            end
        end
    end
endmodule
