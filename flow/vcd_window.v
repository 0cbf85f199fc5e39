// VCD window of the corr bench: its power_window marker
`timescale 1ns / 1ps
module pw_corr_vcd;
    realtime t_open;
    int own0, other0, wakes0;
    initial begin
        $dumpfile("pw_corr.vcd");
        @(posedge pw_corr_tb.power_window);
        t_open = $realtime;
        own0   = pw_corr_tb.sent_own;
        other0 = pw_corr_tb.sent_other;
        wakes0 = pw_corr_tb.wakes;
        $dumpvars(2, pw_corr_tb.dut);                  // the cells' pins
        $dumpvars(0, pw_corr_tb.power_window);         // the marker: first and last time stamps
        @(negedge pw_corr_tb.power_window);
        $display("power window: open %0.0f ps, close %0.0f ps, own frames %0d, other frames %0d, wakes %0d, bench failures %0d",
                 t_open * 1000.0, $realtime * 1000.0, pw_corr_tb.sent_own - own0,
                 pw_corr_tb.sent_other - other0, pw_corr_tb.wakes - wakes0, pw_corr_tb.failures);
        $finish;
    end
endmodule
