// puffwake model: the stages and the coupler replayed on a deck's waveform
`timescale 1ns / 1ps

// replay_in.txt: a count, then a row a step: stage 1's input (DET), stage
// 2's (P2 + VOS2), the coupler's (OUT1). replay_out.txt: OUT1, BB, P2.
module pw_replay_tb;
    import pw_params::*;

    real y1, y2, yc, u1, u2, uc;
    int  fi, fo, n, r;

    pw_stage_m #(.G(G1), .KG(KG1), .BR(BR1), .A11(A11_1), .A12(A12_1), .A21(A21_1), .A22(A22_1),
                 .VCLP(VCLP1), .VCLN(VCLN1), .HI(HI1), .LO(LO1), .SRR(SRR1), .SRF(SRF1),
                 .NREC(NREC1), .V0(DET0), .DT(DT))
        st1 (.vout(y1));
    pw_stage_m #(.G(G2), .KG(KG2), .BR(BR2), .A11(A11_2), .A12(A12_2), .A21(A21_2), .A22(A22_2),
                 .VCLP(VCLP2), .VCLN(VCLN2), .HI(HI2), .LO(LO2), .SRR(SRR2), .SRF(SRF2),
                 .NREC(NREC2), .V0(VREF), .DT(DT))
        st2 (.vout(y2));
    pw_cpl_m #(.HC(HC), .CT(CT_CPL), .V1(DET0), .VREF(VREF), .VC0(VC0), .DT(DT))
        cpl (.vout(yc));

    initial begin
        fi = $fopen("replay_in.txt", "r");
        fo = $fopen("replay_out.txt", "w");
        if (fi == 0 || fo == 0 || $fscanf(fi, "%d\n", n) != 1) begin
            $display("replay: no input");
            $finish;
        end
        for (int k = 0; k < n; k++) begin
            if ($fscanf(fi, "%f %f %f\n", u1, u2, uc) != 3) begin
                $display("replay: row %0d unread", k);
                $finish;
            end
            if (k == 0) begin               // each block at rest on its first input
                st1.vg = u1; st1.y = u1;
                st2.vg = u2; st2.y = u2;
                cpl.u = uc; cpl.v = u2 - VOS2 - VREF;
            end
            st1.update(u1);
            st2.update(u2);
            cpl.update(uc);
            $fwrite(fo, "%.17g %.17g %.17g\n", y1, y2, yc);
        end
        $fclose(fo);
        $display("done");
        $finish;
    end
endmodule
