// pw_corr in d_cosim, for the burst bench
`timescale 1ps / 1ps

module pw_corr_cosim (
    input  wire [0:3]  din,
    output wire [0:16] dout
);
    wire clk = din[0], d = din[1], rst_n = din[2], arm = din[3];
    wire cap_n = rst_n & arm;                  // the bench's captures: from arm on
    wire wake, bit_o, bit_valid, sync;

    pw_corr dut (.clk(clk), .rst_n(rst_n), .d(d), .addr(16'hB2A5),
                 .wake(wake), .bit_o(bit_o), .bit_valid(bit_valid), .sync(sync));

    reg [1:0] nb;
    reg       b0, b1;
    reg [3:0] run, min0, min1;
    reg       seen1, seen0, dp, got0, got1;
    // sample stream, from the reset on
    always @(negedge clk)
        if (rst_n) $display("corr sample: %0t %b", $time, d);

    // the first two bits decoded and the runs, from arm on (the judged burst)
    always @(negedge clk or negedge cap_n) begin
        if (!cap_n) begin
            nb <= 0; b0 <= 0; b1 <= 0;
            run <= 0; min0 <= 4'd15; min1 <= 4'd15; seen1 <= 0; seen0 <= 0; dp <= 0;
            got0 <= 0; got1 <= 0;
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
