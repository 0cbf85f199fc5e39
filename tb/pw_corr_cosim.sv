// pw_corr_cosim: the correlator inside ngspice's d_cosim (Icarus), for the
// burst bench. One input vector and one output vector. d_cosim hands the
// vectors over as written in Verilog (most significant first), so the ranges
// ascend: index 0 is the first node in the deck's list.
//   din[0] CLK, din[1] DOUT (the comparator's decision), din[2] rst_n
//   dout[0] wake, dout[1] bit_o, dout[2] bit_valid, dout[3] sync,
//   dout[4] first decoded bit, dout[5] second decoded bit,
//   dout[6..7] decoded bits so far (saturating at 3), least significant first,
//   dout[8..11] shortest run of 0 samples between 1 samples (saturating at
//   15; 0 when no such run was seen), least significant first,
//   dout[12..15] shortest run of 1 samples between 0 samples (the same),
//   dout[16] constant 1: the bench reads it to know that the co-simulation ran.
// Each sample of DOUT out of reset is printed as "corr sample: <ps> <d>".
// d_cosim keeps time in this module's unit: 1 ps, so that a clock moved by
// 0.5 ns (design review DR7) moves the samples.
// The captures and run lengths are the bench's measurements, not part of the
// product: pw_corr is instantiated as it is.
`timescale 1ps / 1ps

module pw_corr_cosim (
    input  wire [0:2]  din,
    output wire [0:16] dout
);
    wire clk = din[0], d = din[1], rst_n = din[2];
    wire wake, bit_o, bit_valid, sync;

    pw_corr dut (.clk(clk), .rst_n(rst_n), .d(d), .addr(16'hB2A5),
                 .wake(wake), .bit_o(bit_o), .bit_valid(bit_valid), .sync(sync));

    reg [1:0] nb;
    reg       b0, b1;
    reg [3:0] run, min0, min1;
    reg       seen1, seen0, dp, got0, got1;
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nb <= 0; b0 <= 0; b1 <= 0;
            run <= 0; min0 <= 4'd15; min1 <= 4'd15; seen1 <= 0; seen0 <= 0; dp <= 0;
            got0 <= 0; got1 <= 0;
        end else begin
            // sample stream
            $display("corr sample: %0t %b", $time, d);
            if (bit_valid && nb != 2'd3) begin
                if (nb == 2'd0) b0 <= bit_o;
                if (nb == 2'd1) b1 <= bit_o;
                nb <= nb + 2'd1;
            end
            dp <= d;
            if (d == dp) begin
                if (run != 4'd15) run <= run + 4'd1;
            end else begin
                // a run of dp ended; count it if the other level bounds it on both sides
                if (dp == 1'b0 && seen1) begin got0 <= 1'b1; if (run < min0) min0 <= run; end
                if (dp == 1'b1 && seen0) begin got1 <= 1'b1; if (run < min1) min1 <= run; end
                if (dp == 1'b1) seen1 <= 1'b1; else seen0 <= 1'b1;
                run <= 4'd1;
            end
        end
    end
    wire [3:0] m0 = got0 ? min0 : 4'd0, m1 = got1 ? min1 : 4'd0;
    assign dout = {wake, bit_o, bit_valid, sync, b0, b1, nb[0], nb[1],
                   m0[0], m0[1], m0[2], m0[3], m1[0], m1[1], m1[2], m1[3], 1'b1};
endmodule
