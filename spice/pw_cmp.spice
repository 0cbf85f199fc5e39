* pw_cmp: clocked comparator of puffwake. A StrongARM latch with a PMOS
* input pair (inputs near 0.45 V: INP = VREF, INN = BB in pw_rx), then a
* NOR SR latch, so OUT holds each decision until the next.
* It resets while CLK is low and decides on CLK rising; OUT = 1 when
* V(INP) > V(INN). No static bias: it draws only the charge of its nodes.
*
* Budget (typical): offset 3 sigma <= 11 mV; <= 1 uA average at 8 MHz, so
* about 100 fF of switched capacitance in all (1 uA / (1.2 V x 8 MHz));
* kickback <= 2 mV at INP with VREF decoupled by 5 pF, and at INN (BB,
* driven by stage 2): the input RC filters below carry it.
* Mismatch (kit, sg13g2_moslv_mismatch.lib): sigma(Vt) = 2.2 mV um / sqrt(WL)
* for pmos, 3.9 mV um / sqrt(WL) for nmos, per device; every matched device
* is its own instance.
*
* Evaluation (CLK high, CLKB low): the tail MT feeds the input pair; P and Q
* charge from 0 V, the side with the lower input charges faster; once P or Q
* passes |Vtp| the cross-coupled PMOS M3/M4 pass it to X/Y, and the NMOS
* pair M5/M6 regenerates. The winner ends at VDD, the loser at 0 V.
* INP > INN: M2 (INN) carries more current -> Q, Y rise first -> Y = 1.
* Reset (CLK low, CLKB high): MR1..MR4 pull P, Q, X, Y to 0 V; X = Y = 0
* is the NOR latch's hold state.
*
* Junctions: single-finger devices take as = ad = W x 0.34u and
* ps = pd = 2 (W + 0.34u) (the kit's end diffusion z1); where a drain abuts
* the next device's source in the stack (P, Q) the shared diffusion is
* W x 0.38u (z2), counted half on each side.
.subckt pw_cmp INP INN CLK OUT VDD VSS

* --- input filters: the StrongARM's input gates take ~5 fC each when the
* tail and P/Q jump at CLK rising, and give it back at reset. Straight onto
* BB (stage 2's output: a few 100 fF, and its loop gain is < 1 above
* ~3 MHz) that was a 21 mV kick at INN against 1.2 mV at INP (5 pF), and an
* 18 mV systematic offset (offset bench, tt). Each input gets the same RC,
* so the kick lands on CIP/CIN on both sides alike (common mode at the
* decision) and BB and VREF see only its slow return through RIP/RIN. No DC
* current flows: R and C mismatch add no offset.
* tau = R C sets the kick at BB (return current ~ Q / tau into stage 2's
* ~10 k at 4 MHz): 20 ns gave 3.0 mV, 40 ns 1.8-1.9 mV (offset bench, tt).
* R 40 k: rppd w 0.5u (508 ohm/um, tt) -> l 79u; C 1 pF: cmim 25.8u x
* 25.8u (1.5 fF/um2): CM kick on CIP/CIN ~5 mV. Pole 4 MHz: the chain's
* stages close at 2-4 MHz and the decision comes 250-495 ns into a chip;
* kT/C = 64 uV rms.
XRIP  INP  GP   VSS  rppd w=0.5u l=79u b=0
XRIN  INN  GN   VSS  rppd w=0.5u l=79u b=0
XCIP  GP   VSS  cap_cmim w=25.8u l=25.8u
XCIN  GN   VSS  cap_cmim w=25.8u l=25.8u

* --- clock inverter: CLKB drives the tail and the four resets, ~3 fF of
* gates; minimum devices, so its crowbar on the bench's 1 ns edges is short.
* VGS 1.2 V at L 0.13u (tt table): NMOS gm/ID 1.9, 428 A/m -> 128 uA in 0.3u; PMOS
* gm/ID 1.9, 165 A/m -> 99 uA in 0.6u: minimum logic devices, not gm/ID.
XMCN  CLKB CLK  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCP  CLKB CLK  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* --- tail: VSG = 1.2 V, L = 1u limits the integration current. Table (tt,
* L 1u, VGS 1.2): 24.5 A/m -> ~7 uA at W 0.3u; in the offset bench TAIL
* sits near 1.0 V while P and Q integrate (triode, VSD ~0.2 V). A small
* tail keeps the pair near gm/ID 9 (more gain ahead of the latch pairs, so
* their mismatch counts less) and costs no average power: the charge per
* cycle is set by the node capacitances.
* gm/ID 1.8 at that point (tt table): a switch sized for the pair's current,
* not gm/ID.
XMT   TAIL CLKB VDD  VDD  sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --- input pair: sized by Pelgrom for offset. WL = 2 um2 each gives
* sigma(dVt) = 1.41 x 2.2 mV / sqrt(2) = 2.2 mV for the pair; the beta term
* (0.33 % / sqrt(WL) at gm/ID ~ 9) adds 0.2 mV. With TAIL ~1.0 V and the
* inputs at 0.45 V, VSG ~0.55 V: table (tt, L 1u) ID/W 1.7 A/m -> ~3.4 uA
* a side, gm/ID 9. Gate 2 um2 x 8 fF/um2
* = 16 fF: its channel charge (~5 fC) is the kickback (see the input RC).
* L = 1u rather than 0.5u at the same area: less overlap C (kick) and less
* DIBL-driven imbalance between P and Q.
XM1   P    GP   TAIL VDD  sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
XM2   Q    GN   TAIL VDD  sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u

* --- cross-coupled PMOS (P -> X, Q -> Y): they turn on once P/Q pass
* |Vtp| ~ 0.4 V, by when the pair has amplified the input by about
* (gm/ID) x |Vtp| ~ 4; their mismatch (pair 1.41 x 2.2 mV / sqrt(0.5)
* = 4.4 mV) refers to the input as ~1.1 mV. Table (tt, L 0.5u): near-min
* C for that area at W 1u.
* With the pair's ~3.4 uA: gm/ID 8.8 at L 0.5u (tt table), ID/W 3.4 A/m in 1u.
XM3   X    Y    P    VDD  sg13_lv_pmos w=1u l=0.5u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u
XM4   Y    X    Q    VDD  sg13_lv_pmos w=1u l=0.5u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u

* --- cross-coupled NMOS (X, Y to VSS): the regenerative pair. Pair
* mismatch 1.41 x 3.9 mV / sqrt(0.5) = 7.8 mV, referred through the gain of
* both integration phases (~8) as ~1 mV. L 0.5u for area at little C;
* table (tt, L 0.5u, VGS 0.6): 39 A/m -> 39 uA at W 1u once regenerating,
* far more than the tail: regeneration is fast (tau ~ C_X / gm ~ 0.1 ns).
* gm/ID 5.6 at that point (tt table): sized for mismatch and speed, not gm/ID.
XM5   X    Y    VSS  VSS  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6   Y    X    VSS  VSS  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- resets: minimum NMOS, on while CLK is low; they pull ~15 fF to 0 V
* in well under the 62 ns half period (table, tt, L 0.13u, VGS 1.2:
* 428 A/m -> 130 uA at W 0.3u).
* gm/ID 1.9 at that point: switches, minimum size, not gm/ID.
XMR1  P    CLKB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR2  Q    CLKB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR3  X    CLKB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR4  Y    CLKB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --- NOR SR latch: S = Y, R = X; both rest at 0 during reset (hold).
* Y = 1 sets QL = 1 (QB = 0); X = 1 resets it. Minimum devices; each of
* X, Y drives one NOR input, so the StrongARM sees equal loads.
* QL = NOR(X, QB)
* VGS 1.2 V at L 0.13u (tt table, gm/ID 1.9): NMOS 428 A/m -> 128 uA in 0.3u, PMOS
* 165 A/m -> 99 uA in 0.6u: minimum logic devices, not gm/ID.
XNA1  QL   X    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XNA2  QL   QB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XPA1  NA   X    VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1
XPA2  QL   QB   NA   VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1
* QB = NOR(Y, QL)
XNB1  QB   Y    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XNB2  QB   QL   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XPB1  NB   Y    VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1
XPB2  QB   QL   NB   VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1

* --- output inverter from QB (OUT = QL): keeps the load (the correlator's
* input) off the latch.
* the clock inverter's points: 128 uA in 0.3u, 99 uA in 0.6u at VGS 1.2 V, L 0.13u
* (tt table, gm/ID 1.9): minimum logic devices, not gm/ID.
XMON  OUT  QB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMOP  OUT  QB   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends pw_cmp
