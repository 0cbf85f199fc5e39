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

## Results (first cut)

All figures are from the whole sign-off run (`signoff run
signoff/puffwake.toml`, inside `bash .ci/run` on a clean clone; schematic
netlists: no layout is drawn yet), bench and corner named, except the
-10 dBm burst at ff_hot, which is no row and was run by `signoff sim
signoff/puffwake.toml burst --corner ff_hot`. `make run` prints the first
row's decoded bits again.

| figure | value | limit or budget | run |
|---|---|---|---|
| decoded bits of the burst at -40 dBm | 2 bits: first 1, second 0 (`bits_ok` 2) | both right | burst, tt, pin_dbm -40 |
| decoded bits at -40 dBm, ss_cold / ff_hot | `bits_ok` 2 / 2 | both right | burst, ss_cold / ff_hot, pin_dbm -40 |
| decoded bits at -10 dBm, ff_hot | `bits_ok` 2 (not a row of the specification) | - | burst, ff_hot, pin_dbm -10 (`signoff sim`) |
| decoded bits at -10 dBm | `bits_ok` 2 | both right | burst, tt, pin_dbm -10 |
| decoded bits at -40 dBm with -20 / +20 mV at INN | `bits_ok` 2 / 2 | both right (DR1) | burst, tt, vos_mv -20 / 20 |
| BB step A at -40 dBm (at the end of the first on chip, shelf droop in it) | 242 / 330 / 174 mV | >= 200 mV budget (unmet at ff_hot: pending) | burst, tt / ss_cold / ff_hot, `bb_step_mv` |
| decision margins at -40 dBm (worst on / off chip) | 128 / 78 mV (tt), 187 / 88 (ss_cold), 85 / 68 (ff_hot) | > 0 (DR2) | burst, `worst_on_mv` / `worst_off_mv` |
| shortest off run of DOUT at -10 dBm | 3 samples | >= 3 (DR3) | burst, tt, pin_dbm -10 |
| A estimate from the detector (100 x dV_DET at -40 dBm) | 320 / 418 / 243 mV | >= 200 mV | det, tt / ss_cold / ff_hot |
| DET recovery after a -10 dBm carrier | 29 / 36 / 23 ns | <= 60 ns (DR3) | det, tt / ss_cold / ff_hot |
| \|S11\| at 2.45 GHz, k 0.75 / 0.80 / 0.85 | -23.0 / -51.5 / -23.5 dB; worst over corners -19.7 dB | <= -8 dB | s11, tt; ff_hot k 0.75 |
| phase margin, stage 1 / stage 2 | 67.7 / 78.0 deg (tt); worst 66.8 / 68.1 (ff_hot) | >= 60 deg | pm, every corner |
| offset at the comparator input, mean +- 3 sigma | -11.2 to +8.8 mV | within +-20 mV | offset, tt, 50 mismatch samples |
| analog power | 58.8 uW | total <= 100 uW with the logic | power, tt (idle, CLK running) |
| sensitivity estimate, 12 dB SNR in 1 MHz | -53.2 dBm | <= -50 dBm (stretch, on the extracted core) | noise, tt (schematic) |
| correlator bench | 0 failures in 3,100 frames and 10 ms of random idle | 0 | corr |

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
