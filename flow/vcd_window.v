// VCD window of the corr bench
`timescale 1ns / 1ps
module pw_corr_vcd;
    // own frames 11 to 74 after random idle
    localparam int FIRST = 134;                // wakes before: groups 1 to 5 give 124
    localparam int LAST  = FIRST + 64;
    realtime t0;
    initial begin
        $dumpfile("pw_corr.vcd");
        wait (pw_corr_tb.wakes >= FIRST);
        t0 = $realtime;
        $dumpvars(2, pw_corr_tb.dut);
        wait (pw_corr_tb.wakes >= LAST);
        $dumpoff;
        $display("vcd window: %0d frames, %0.1f us, bench failures before %0d",
                 LAST - FIRST, ($realtime - t0) / 1000.0, pw_corr_tb.failures);
        $finish;
    end
endmodule
