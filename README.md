# puffwake

puffwake is a 2.45 GHz OOK wake-up receiver IP for an always-on sensor chip
on IHP SG13G2. It decodes a 16-bit Manchester address at 1 Mb/s and is
specified from -40 dBm to -10 dBm within 100 uW, over 1.08 to 1.32 V and
-20 to 85 C, untrimmed. A lumped transformer, sized by the cross-quality-factor
method, matches 50 ohm to a balanced weak-inversion detector; two AC-coupled
x10 shelf stages bring the detected envelope to a StrongARM comparator
clocked at 8 MHz; a SystemVerilog correlator frames on the preamble, decodes
Manchester and wakes the chip on its address.

The analog chain is on SG13G2 transistors, and the core (detector and
baseband amplifier) is drawn, passes DRC and LVS, and is simulated extracted
in every transistor row. The corners, the crossings of the supply and
temperature ranges and the mismatch runs are closed. The real-number model,
the correlator's flow and the datasheet come next (see "Open items" below).

## Block diagram

```
 50 ohm     lumped transformer           pw_core                                   pw_cmp          pw_corr (logic)
 source --> L1 : L2, k 0.8, Q 10 --RFP--> pw_det --DET--> stage 1 --C_c--> stage 2 --BB--> StrongARM --DOUT--> correlator --> wake
 (RFIN)     pw_xfmr (generated)  --RFN--> PMOS pair,      x10 shelf      x10 shelf      + SR latch       8 samples/bit    bit_o, bit_valid
            centre tap <--VCT---          body at DET     Rf,Rg,Cg       Rb to VREF     INP = VREF       samples on CLK
                                                                                         INN = BB         falling
                                 pw_bias: constant-gm + start-up -> IBD, IB1, IB2, VCT, VREF
```

The carrier makes DET, and so BB, fall; the comparator takes VREF on INP
and BB on INN, so DOUT is 1 while the carrier is on. Ports and levels:
the project's "puffwake — block interfaces".

## Results

Figures from the CI run on a clean clone of commit 9fa0b7a (`bash .ci/run`:
pytest, `make layout`, then `signoff run` on the three configurations;
48.5 min wall on 8 cores, with recorded runs sharing the machine; the last run, on commit 483c753 with nothing else on the machine, 25.0 min, gave the same figures). Views:
**extracted** is pw_core from its layout (Magic, C only) with pw_bias,
pw_cmp and pw_xfmr from their SPICE files (signoff's tables say "met on the
schematic" for any run that holds an undrawn cell); **schematic** is the
SPICE netlists alone. The pm bench breaks the loops inside the core, so it
builds them from the schematic networks (pw_det, pw_ota, pw_bbamp) with
pw_bias; the startup bench loads pw_bias with the schematic pw_det.
Verdicts: puffwake_core SIGNOFF PASS, puffwake_cross SIGNOFF PASS, puffwake
SIGNOFF OPEN (only the next issue's rows are open; the open list also
holds two findings of this work, the -10 dBm burst's CLK phase and the
burst deck's operating-point check under mismatch). `make run` prints the
first row's decoded bits again.

| figure | value | limit or budget | view | run |
|---|---|---|---|---|
| decoded bits of the burst at -40 dBm, tt / ss_cold / ff_hot | 2 / 2 / 2 (first 1, second 0) | both right | extracted | burst, each corner, pin_dbm -40 |
| decoded bits at -10 dBm | 2 | both right | extracted | burst, tt, pin_dbm -10 |
| decoded bits at -40 dBm with -20 / +20 mV at INN | 2 / 2 | both right (DR1) | extracted | burst, tt, vos_mv -20 / 20 |
| BB step A before the droop at -40 dBm | 358 / 400 / 281 mV | >= 200 mV (DR12) | extracted | burst, tt / ss_cold / ff_hot |
| decision margins at -40 dBm, worst on / off chip | 125 / 75 (tt), 179 / 86 (ss_cold), 84 / 66 mV (ff_hot) | >= 40 mV (DR12) | extracted | burst, each corner |
| shortest off run of DOUT at -10 dBm | 3 samples | >= 3 (DR3) | extracted | burst, tt, pin_dbm -10 |
| A estimate from the detector (100 x dV_DET at -40 dBm) | 318 / 409 / 245 mV; 249 to 376 mV at the crossings | >= 200 mV | extracted | det, each corner; puffwake_cross |
| DET's recovery after a -10 dBm carrier | 39 / 49 / 31 ns; 34 to 49 ns at the crossings | <= 60 ns (DR3) | extracted | det, tt / ss_cold / ff_hot; puffwake_cross |
| \|S11\| at 2.45 GHz, k 0.75 / 0.80 / 0.85 | -23.1 / -96.4 / -23.5 dB (tt); worst -19.9 dB (ff_hot, k 0.75) | <= -8 dB | extracted | s11 and s11_core, each corner |
| phase margin, stage 1 / stage 2 | 71.8 / 84.2 deg (tt); worst 69.0 / 73.1 (ff_hot); worst 66.9 / 71.3 at the crossings | >= 60 deg | schematic networks | pm, each corner; puffwake_cross |
| bias start-up from 0 V and a 1 us ramp | start_ok 1 at every corner and crossing | currents within 30 % | schematic | startup |
| offset at the comparator input, mean +- 3 sigma | -12.2 to +8.3 mV (50 samples); 200 samples: see the design notes | within +-20 mV | extracted | offset, tt |
| analog power | 58.8 uW | total <= 100 uW with the logic | extracted | power, tt (idle, CLK running) |
| sensitivity estimate, 12 dB SNR in 1 MHz | -53.2 dBm | <= -50 dBm (stretch) | extracted | noise, tt |
| core area | 116,926 um2 | <= 150,000 um2 (DR10) | layout | `make layout`; puffwake_core (`pw_core.area_um2`) |
| DRC / LVS of the drawn core | 0 errors / match | 0 / match | layout | puffwake_core |
| correlator bench | 0 failures in 3,100 frames and 10 ms of random idle | 0 | logic | corr |

The recorded runs of the design review (DR2 phases and offsets, DR4, DR5's
200 samples, the chain with mismatch, the bursts at the crossings, the
-10 dBm burst at four CLK phases) are tables in the design notes, "Recorded
runs", each with its make target.

## Set-up and run

Two commands do everything on a fresh machine of this kind (they install the
Python packages that the project imports, from requirements.txt, first):

    make run     # the burst at typical on transistors, -40 dBm: prints the decoded bits
    make test    # pytest (solver, correlator bench) and the whole sign-off

The project needs these tools on the machine: ngspice 45 with XSPICE
d_cosim and its Icarus bridge (ivlng), Icarus Verilog, KLayout with its
Python module ($PYTHON_EXE), Magic and Netgen, the IHP SG13G2 kit under
$PDK_ROOT, and **signoff**, the project's sign-off command. `make test`
draws the core (`make layout`, build/gds/pw_core.gds) and runs `signoff run`
on the three configurations; the last line of each is its verdict: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on `signoff/pending`, the list of open items that CI prints.

Recorded runs (once, on the extracted core; their tables are in the design
notes, "Recorded runs"): `make review-dr2`, `review-m10-phase`,
`review-dr4`, `review-dr5`, `review-chain`, `cross-bursts`.

## Layout of the repository

| path | what |
|---|---|
| `spice/` | one subcircuit a file: `pw_det`, `pw_ota`, `pw_bbamp` (the stages' networks), `pw_cmp`, `pw_bias`, `pw_core` (the drawn core), `pw_rx` (the analog IP), `pw_xfmr` (generated by the solver) |
| `layout/` | the drawn core: `pw_core.py` (`make layout`) places `pw_det.py`, two `pw_ota.py` and the networks of `pw_bbamp.py`; `klib.py`, the kit's PCells and wires |
| `benches/` | plain ngspice decks: `det`, `s11`, `startup`, `pm`, `offset`, `power`, `noise`, `burst` |
| `rtl/pw_corr.sv` | the correlator |
| `tb/` | the correlator's SystemVerilog bench and its d_cosim wrapper |
| `puffwake/` | Python: `xfmr` (the transformer solver), `gmid` (gm/ID tables), `corrbench` (the `corr` bench), `runs` (tables of the recorded runs) |
| `data/gmid/` | gm/ID tables (generated, with their command in the header) |
| `signoff/` | three configurations (`puffwake`: the receiver; `puffwake_core`: the drawn core; `puffwake_cross`: the crossings), the locked limits, and `pending` |
| `tests/` | pytest; `tests/fixtures/` (inputs taken from the reference paper), `tests/cases/` (cases written here) |
| `doc/` | the review table (`design_review.rst`), the design notes, the interfaces, the plots |

## The transformer solver

    python3 -m puffwake.xfmr solve --f HZ --k K --zs R+Xj --zl R+Xj [--coil-q Q] [--equalise [load-c|source-l]] [--json]
    python3 -m puffwake.xfmr netlist --f HZ --k K --zs R+Xj --zl R+Xj [--coil-q Q] [--root 1|2] [--out spice/pw_xfmr.spice]
    python3 -m puffwake.xfmr chart --k K --out PNG
    python3 -m puffwake.xfmr s11 --f HZ --k K --zs ... --zl ... [--coil-q Q] --out PNG

It follows E. Bloch and E. Socher, "Beyond the Smith Chart", IEEE Microwave
Magazine, 2014: both roots of the quadratic in the normalised inductance,
Q_XL1 and Q_XL2, L1 and L2 (smallest L1 first); inductor equalisation by a
series capacitor at the load or a series inductor at the source; the
two-step finite-coil-Q iteration, iterated to convergence, with the primary's
coil resistance taken from the source's so that the lossy network presents
Z_S* exactly; S11 from scikit-rf. Errors (non-positive resistance, no real
root, an inductive pair, garbled input) exit 2 with one line on stderr and
nothing on stdout, and `netlist` then writes nothing. The receiver's
transformer is `make xfmr`: the extracted core's Z_L at 2.45 GHz from the
`det` bench at typical (710.0 - 3295.8j ohm), k = 0.8, coil Q 10.

## Open items

`signoff/pending` lists every row that is unmet and every part of the
specification that is not built yet, with its reason; CI prints it.
