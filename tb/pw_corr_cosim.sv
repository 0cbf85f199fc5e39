// pw_corr_cosim: the correlator inside ngspice's d_cosim (Icarus), for the
// burst bench. One input vector and one output vector, mapped by position:
//   din[0] CLK, din[1] DOUT (the comparator's decision), din[2] rst_n
//   dout[0] wake, dout[1] bit_o, dout[2] bit_valid, dout[3] sync,
//   dout[4] first decoded bit, dout[5] second decoded bit,
//   dout[7:6] decoded bits so far (saturating at 3),
//   dout[11:8] shortest run of 0 samples between 1 samples (saturating at 15),
//   dout[15:12] shortest run of 1 samples between 0 samples (saturating at 15),
//   dout[16] constant 1: the bench reads it to know that the co-simulation ran.
// The captures and run lengths are the bench's measurements, not part of the
// product: pw_corr is instantiated as it is.
`timescale 1ns / 1ps

module pw_corr_cosim (
    input  wire [2:0]  din,
    output wire [16:0] dout
);
    wire clk = din[0], d = din[1], rst_n = din[2];
    wire wake, bit_o, bit_valid, sync;

    pw_corr dut (.clk(clk), .rst_n(rst_n), .d(d), .addr(16'hB2A5),
                 .wake(wake), .bit_o(bit_o), .bit_valid(bit_valid), .sync(sync));

    reg [1:0] nb;
    reg       b0, b1;
    reg [3:0] run, min0, min1;
    reg       seen1, seen0, dp;
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nb <= 0; b0 <= 0; b1 <= 0;
            run <= 0; min0 <= 4'd15; min1 <= 4'd15; seen1 <= 0; seen0 <= 0; dp <= 0;
        end else begin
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
                if (dp == 1'b0 && seen1 && run < min0) min0 <= run;
                if (dp == 1'b1 && seen0 && run < min1) min1 <= run;
                if (dp == 1'b1) seen1 <= 1'b1; else seen0 <= 1'b1;
                run <= 4'd1;
            end
        end
    end
    assign dout = {1'b1, min1, min0, nb, b1, b0, sync, bit_valid, bit_o, wake};
endmodule
