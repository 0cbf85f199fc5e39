// puffwake receiver: real-number model
`timescale 1ns / 1ps

// transformer: source envelope to gate amplitude
module pw_xfmr_m #(
    parameter real GX = 7.0                 // gate diff. peak / source open-circuit peak
) (
    input  real pin_dbm,
    input  real env,                        // carrier envelope, 0..1
    output real a                           // each gate's peak, V
);
    // open-circuit peak of 50 ohm at pin_dbm: 2 sqrt(2 R P)
    always @* a = env * GX * 2.0 * $sqrt(2.0 * 50.0 * 10.0 ** ((pin_dbm - 30.0) / 10.0)) / 2.0;
endmodule

// detector: dV = n UT ln I0(a / n UT) at a fixed tail
module pw_det_m #(
    parameter real N     = 1.4,             // slope factor (fit)
    parameter real UT    = 0.0259,          // kT/q
    parameter real DET0  = 0.35,            // rest level
    parameter real FLOOR = 0.0,             // lowest DET (large carrier)
    parameter real SR    = 7e6,             // recovery slew I_tail / C_DET, V/s
    parameter real SIGMA = 0.0,             // noise a step, V rms
    parameter real DT    = 2.5e-9,
    parameter int  SEED  = 1
) (
    input  logic step,
    input  real  a,
    input  logic noise_on,
    output real  det
);
    localparam real TAU = N * UT / SR;     // C_DET / gm
    real v = DET0, tgt, x;
    int  seed = SEED;

    function automatic real ln_i0(input real z);
        real s, t;
        if (z > 12.0) return z - 0.5 * $ln(2.0 * 3.14159265358979 * z) + $ln(1.0 + 1.0 / (8.0 * z));
        s = 1.0; t = 1.0;
        for (int k = 1; k < 60; k++) begin
            t = t * (z * z / 4.0) / (k * k);
            s = s + t;
        end
        return $ln(s);
    endfunction

    always @(posedge step) begin
        tgt = DET0 - N * UT * ln_i0(a / (N * UT));
        if (tgt < FLOOR) tgt = FLOOR;
        x = (tgt - v) * (1.0 - $exp(-DT / TAU));
        if (x > SR * DT) x = SR * DT;       // tail charges C_DET
        v = v + x;
        det = v + (noise_on ? SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0);
    end
    initial det = DET0;
endmodule

// x10 shelf stage: Rf / (Rg + 1/sCg), clamps, rails, closed-loop response
module pw_stage_m #(
    parameter real G    = 10.0,             // mid-band gain 1 + Rf/Rg
    parameter real TAU  = 2.5e-6,           // Rg Cg
    parameter real A11 = 1.0, A12 = 0.0,    // closed-loop pole pair (w0, Q),
    parameter real A21 = 0.0, A22 = 1.0,    // exact over one step:
    parameter real B1  = 0.0, B2  = 0.0,    // [y y'] <- A [y y'] + B target
    parameter real VCLP = 0.6,              // clamp: out - in, up
    parameter real VCLN = -0.6,             // clamp: out - in, down
    parameter real HI   = 1.1,              // rails
    parameter real LO   = 0.02,
    parameter real SRR  = 20e6,             // slew, V/s
    parameter real SRF  = -20e6,
    parameter real TREC = 0.0,              // held at the low rail after release, s
    parameter real V0   = 0.35,             // rest level
    parameter real DT   = 2.5e-9
) (
    input  logic step,
    input  real  vin,
    output real  vout
);
    localparam real EPS = 1e-3;             // at a rail within 1 mV
    real vg = V0, y = V0, yd = 0.0, tgt, yn, ydn, held = 0.0, inn;
    logic railed;

    always @(posedge step) begin
        // Cg through Rg from INN: INN = vin in closed loop; a railed output
        // opens the loop and INN sits on the Rf-Rg divider
        railed = (y <= LO + EPS) || (y >= HI - EPS);
        inn = railed ? vg + (y - vg) / G : vin;
        vg  = vg + (inn - vg) * (1.0 - $exp(-DT / TAU));
        tgt = vin + (G - 1.0) * (vin - vg);
        if (tgt > vin + VCLP) tgt = vin + VCLP;
        if (tgt < vin + VCLN) tgt = vin + VCLN;
        if (tgt > HI) tgt = HI;
        if (tgt < LO) tgt = LO;
        yn  = A11 * y + A12 * yd + B1 * tgt;
        ydn = A21 * y + A22 * yd + B2 * tgt;
        if (yn - y > SRR * DT) begin yn = y + SRR * DT; ydn = SRR; end
        if (yn - y < SRF * DT) begin yn = y + SRF * DT; ydn = SRF; end
        if (yn > HI) begin yn = HI; ydn = 0.0; end
        if (yn < LO) begin yn = LO; ydn = 0.0; end
        // an OTA on its low rail recovers TREC after its target leaves it
        if (y <= LO + EPS && yn > y) begin
            if (held < TREC) begin
                held = held + DT;
                yn = y; ydn = 0.0;
            end
        end else if (!railed) held = 0.0;
        y = yn; yd = ydn;
        vout = y;
    end
    initial vout = V0;
endmodule

// C_c with Rb to VREF
module pw_cpl_m #(
    parameter real HC   = 0.99,             // C_c against stage 2's input C
    parameter real TAU  = 100e-6,           // Rb C_c
    parameter real V1   = 0.35,             // OUT1 at rest
    parameter real VREF = 0.45,
    parameter real DT   = 2.5e-9
) (
    input  logic step,
    input  real  vin,
    output real  vout
);
    real s = V1;
    always @(posedge step) begin
        s    = s + (vin - s) * (1.0 - $exp(-DT / TAU));
        vout = VREF + HC * (vin - s);
    end
    initial vout = VREF;
endmodule

// StrongARM: input RC, decides on CLK rising, OUT after its delay
module pw_cmp_m #(
    parameter real TRIP   = 0.0,            // INN - INP at the trip, V
    parameter real TCQ    = 5.0,            // ns
    parameter real TAU_IN = 40e-9,          // input RC, s
    parameter real DT     = 2.5e-9
) (
    input  logic step,
    input  logic clk,
    input  real  inp,
    input  real  inn,
    output logic out
);
    real gp = 0.0, gn = 0.0;                // the pair's gates
    logic d, started = 1'b0;
    always @(posedge step) begin
        if (!started) begin gp = inp; gn = inn; started = 1'b1; end
        gp = gp + (inp - gp) * (1.0 - $exp(-DT / TAU_IN));
        gn = gn + (inn - gn) * (1.0 - $exp(-DT / TAU_IN));
    end
    always @(posedge clk) begin
        d = (gn - gp) < TRIP;
        out <= #(TCQ) d;
    end
    initial out = 1'b0;
endmodule

// the chain: pw_xfmr, pw_det, stage 1, C_c, stage 2, pw_cmp
module pw_rx_model
    import pw_params::*;
(
    input  logic step,                      // model time step, DT
    input  logic clk,
    input  real  pin_dbm,
    input  real  env,
    input  real  vos,                       // in series with INN, V
    input  logic noise_on,
    output real  det, out1, p2, bb,
    output logic dout
);
    real a;
    real vref_n = VREF;                     // VREF node
    pw_xfmr_m #(.GX(GX)) xfmr (.pin_dbm, .env, .a);
    pw_det_m #(.N(N_DET), .UT(UT), .DET0(DET0), .FLOOR(DET_FLOOR), .SR(SR_DET),
               .SIGMA(SIGMA_DET), .DT(DT), .SEED(SEED))
        det_i (.step, .a, .noise_on, .det);
    pw_stage_m #(.G(G1), .TAU(TAU1), .A11(A11_1), .A12(A12_1), .A21(A21_1), .A22(A22_1), .B1(B1_1), .B2(B2_1),
                 .VCLP(VCLP1), .VCLN(VCLN1),
                 .HI(HI1), .LO(LO1), .SRR(SRR1), .SRF(SRF1), .TREC(TREC1), .V0(DET0), .DT(DT))
        st1 (.step, .vin(det), .vout(out1));
    pw_cpl_m #(.HC(HC), .TAU(TAUC), .V1(DET0), .VREF(VREF), .DT(DT))
        cpl (.step, .vin(out1), .vout(p2));
    pw_stage_m #(.G(G2), .TAU(TAU2), .A11(A11_2), .A12(A12_2), .A21(A21_2), .A22(A22_2), .B1(B1_2), .B2(B2_2),
                 .VCLP(VCLP2), .VCLN(VCLN2),
                 .HI(HI2), .LO(LO2), .SRR(SRR2), .SRF(SRF2), .TREC(TREC2), .V0(VREF), .DT(DT))
        st2 (.step, .vin(p2 + VOS2), .vout(bb));
    pw_cmp_m #(.TRIP(TRIP), .TCQ(TCQ_NS), .TAU_IN(TAU_IN), .DT(DT))
        cmp (.step, .clk, .inp(vref_n), .inn(bb + vos), .out(dout));
endmodule
