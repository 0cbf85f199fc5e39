// puffwake receiver: real-number model
`timescale 1ns / 1ps

// Each block keeps its state and has one task, update, that advances it by
// one step DT from its input as that stood after the previous step.
// pw_rx_model calls the tasks in chain order from one process.

// transformer: source envelope to each gate's peak
module pw_xfmr_m #(
    parameter real GX = 7.0                 // gate diff. peak / source open-circuit peak
) (
    output real a
);
    real p_last = 1.0e9, vhalf = 0.0;
    task update(input real pin_dbm, input real env);
        // half the open-circuit peak of 50 ohm: sqrt(2 R P)
        if (pin_dbm != p_last) begin
            vhalf  = $sqrt(2.0 * 50.0 * 10.0 ** ((pin_dbm - 30.0) / 10.0));
            p_last = pin_dbm;
        end
        a = env * GX * vhalf;
    endtask
    initial a = 0.0;
endmodule

// detector: dV = n UT ln I0(a / n UT) at a fixed tail
module pw_det_m #(
    parameter real N     = 1.4,             // slope factor (fit)
    parameter real UT    = 0.0259,          // kT/q
    parameter real DET0  = 0.35,            // rest level
    parameter real FLOOR = 0.0,             // lowest DET (large carrier)
    parameter real SR    = 7e6,             // recovery slew I_tail / C_DET, V/s
    parameter real KD    = 0.4,             // 1 - exp(-DT / (N UT / SR))
    parameter real SIGMA = 0.0,             // noise a step, V rms
    parameter real DT    = 2.5e-9,
    parameter int  SEED  = 1
) (
    output real det
);
    real v = DET0, tgt = DET0, a_last = 0.0, x;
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

    task update(input real a, input logic noise_on);
        if (a != a_last) begin              // the law where the envelope moved
            tgt = DET0 - N * UT * ln_i0(a / (N * UT));
            if (tgt < FLOOR) tgt = FLOOR;
            a_last = a;
        end
        x = (tgt - v) * KD;
        if (x > SR * DT) x = SR * DT;       // tail charges C_DET
        v = v + x;
        det = v + (noise_on ? SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0);
    endtask
    initial det = DET0;
endmodule

// x10 shelf stage: Rf / (Rg + 1/sCg), clamps, rails, closed-loop response
module pw_stage_m #(
    parameter real G    = 10.0,             // mid-band gain 1 + Rf/Rg
    parameter real KG   = 1e-3,             // 1 - exp(-DT / Rg Cg)
    parameter real BR   = 0.1,              // INN's share of out - Cg, loop open (Rf-Rg: 1/G)
    parameter real A11 = 1.0, A12 = 0.0,    // closed-loop pole pair, exact over
    parameter real A21 = 0.0, A22 = 1.0,    // one step: [y-u y'] <- A [y-u y']
    parameter real VCLP = 0.6,              // clamp: out - in, up
    parameter real VCLN = -0.6,             // clamp: out - in, down
    parameter real HI   = 1.1,              // rails
    parameter real LO   = 0.02,
    parameter real SRR  = 20e6,             // slew, V/s
    parameter real SRF  = -20e6,
    parameter int  NREC = 0,                // steps on the low rail after release
    parameter real V0   = 0.35,             // rest level
    parameter real DT   = 2.5e-9
) (
    output real vout
);
    localparam real EPS = 1e-3;             // at a rail within 1 mV
    real  vg = V0, y = V0, yd = 0.0;
    real  inn, t, tgt, e, yn, ydn;
    logic railed, on_lo, lo_now, lo_tgt = 1'b0, hi_tgt = 1'b0;
    int   hold = 0;

    task update(input real vin);
        // Cg through Rg from INN: INN = vin in closed loop; an output on a
        // rail, or a target beyond one, opens the loop: INN on the feedback
        on_lo  = y <= LO + EPS;
        railed = on_lo || (y >= HI - EPS) || lo_tgt || hi_tgt;
        inn = railed ? vg + (y - vg) * BR : vin;
        vg  = vg + (inn - vg) * KG;
        t   = vin + (G - 1.0) * (vin - vg);
        tgt = t;
        if (tgt > vin + VCLP) tgt = vin + VCLP;
        if (tgt < vin + VCLN) tgt = vin + VCLN;
        lo_now = tgt <= LO;
        hi_tgt = tgt >= HI;
        if (tgt > HI) tgt = HI;
        if (tgt < LO) tgt = LO;
        // the target released from the low rail: the OTA leaves it NREC steps later
        if (lo_tgt && !lo_now && on_lo) hold = NREC;
        lo_tgt = lo_now;
        if (hold > 0) begin
            hold = hold - 1;
            yd = 0.0;
        end else begin
            e   = y - tgt;
            yn  = tgt + A11 * e + A12 * yd;
            ydn = A21 * e + A22 * yd;
            if (yn - y > SRR * DT) begin yn = y + SRR * DT; ydn = SRR; end
            if (yn - y < SRF * DT) begin yn = y + SRF * DT; ydn = SRF; end
            if (yn > HI) begin yn = HI; ydn = 0.0; end
            if (yn < LO) begin yn = LO; ydn = 0.0; end
            y = yn; yd = ydn;
        end
        vout = y;
    endtask
    initial vout = V0;
endmodule

// C_c with the Rb pair to VREF: C dv/dt = HC C dvin/dt - I_rb(v), v = P2 - VREF
module pw_cpl_m
    import pw_params::*;
#(
    parameter real HC   = 0.99,             // C_c against C_c plus stage 2's input C
    parameter real CT   = 4e-12,            // C_c plus stage 2's input C
    parameter real V1   = 0.35,             // OUT1 at rest
    parameter real VREF = 0.45,
    parameter real VC0  = 0.0,              // P2 - VREF at rest: I_rb(VC0) = 0
    parameter real DT   = 2.5e-9
) (
    output real vout
);
    real ti[0:RB_N-1];                      // I_rb on the swept grid, A
    real u = V1, v = VC0, x, i, g;
    int  k;

    // linearly implicit Euler: stable where Rb conducts hard
    task update(input real vin);
        x = (v - RB_D0) / RB_DD;
        if (x < 0.0) k = 0;
        else if (x >= RB_N - 1) k = RB_N - 2;
        else k = $rtoi(x);
        g = (ti[k + 1] - ti[k]) / RB_DD;
        i = ti[k] + g * (v - (RB_D0 + k * RB_DD));
        v = v + (HC * (vin - u) - DT * i / CT) / (1.0 + DT * g / CT);
        u = vin;
        vout = VREF + v;
    endtask
    initial begin
        for (int j = 0; j < RB_N; j++) ti[j] = rb_i(j);
        vout = VREF + VC0;
    end
endmodule

// StrongARM: input RC, decides on CLK rising, OUT after its delay
module pw_cmp_m #(
    parameter real TRIP  = 0.0,             // INN - INP at the trip, V
    parameter real TCQ   = 5.0,             // ns
    parameter real KIN   = 0.06,            // 1 - exp(-DT / input RC)
    parameter real SIGMA = 0.0,             // input-referred noise a decision, V rms
    parameter int  SEED  = 2
) (
    input  logic clk,
    output logic out
);
    real  gp = 0.0, gn = 0.0, n = 0.0;      // the pair's gates
    logic d, started = 1'b0, noisy = 1'b0;
    int   seed = SEED;
    task update(input real inp, input real inn, input logic noise_on);
        if (!started) begin gp = inp; gn = inn; started = 1'b1; end
        gp = gp + (inp - gp) * KIN;
        gn = gn + (inn - gn) * KIN;
        noisy = noise_on;
    endtask
    // CLK's edges fall on no step's rising edge (TCLK / 2 is a whole number
    // of steps; the steps rise DT / 2 after the grid)
    always @(posedge clk) begin
        n = noisy ? SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
        d = (gn - gp + n) < TRIP;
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
    real a, a_q, det_q, out1_q, p2_q, bb_q;
    pw_xfmr_m #(.GX(GX)) xfmr (.a);
    pw_det_m #(.N(N_DET), .UT(UT), .DET0(DET0), .FLOOR(DET_FLOOR), .SR(SR_DET), .KD(KD_DET),
               .SIGMA(SIGMA_DET), .DT(DT), .SEED(SEED))
        det_i (.det);
    pw_stage_m #(.G(G1), .KG(KG1), .BR(BR1), .A11(A11_1), .A12(A12_1), .A21(A21_1), .A22(A22_1),
                 .VCLP(VCLP1), .VCLN(VCLN1), .HI(HI1), .LO(LO1), .SRR(SRR1), .SRF(SRF1),
                 .NREC(NREC1), .V0(DET0), .DT(DT))
        st1 (.vout(out1));
    pw_cpl_m #(.HC(HC), .CT(CT_CPL), .V1(DET0), .VREF(VREF), .VC0(VC0), .DT(DT))
        cpl (.vout(p2));
    pw_stage_m #(.G(G2), .KG(KG2), .BR(BR2), .A11(A11_2), .A12(A12_2), .A21(A21_2), .A22(A22_2),
                 .VCLP(VCLP2), .VCLN(VCLN2), .HI(HI2), .LO(LO2), .SRR(SRR2), .SRF(SRF2),
                 .NREC(NREC2), .V0(VREF + VC0 + VOS2), .DT(DT))
        st2 (.vout(bb));
    pw_cmp_m #(.TRIP(TRIP), .TCQ(TCQ_NS), .KIN(KIN_CMP), .SIGMA(SIGMA_CMP), .SEED(SEED + 7919))
        cmp (.clk, .out(dout));

    // one ordered step; every block reads the outputs of the step before
    always @(posedge step) begin
        a_q = a; det_q = det; out1_q = out1; p2_q = p2; bb_q = bb;
        xfmr.update(pin_dbm, env);
        det_i.update(a_q, noise_on);
        st1.update(det_q);
        cpl.update(out1_q);
        st2.update(p2_q + VOS2);
        cmp.update(VREF, bb_q + vos, noise_on);
    end
endmodule
