# puffwake — block interfaces

These are the conventions that the blocks share, beyond the
ports of the architecture ("puffwake — architecture and budgets", section
"Blocks and ports").

| net | driven by | level or current (typical) | note |
|---|---|---|---|
| IBD | pw_bias sinks | 0.5 uA out of pw_det | pw_det holds a diode-connected PMOS at IBD and mirrors it to its 3 uA tail |
| IB1, IB2 | pw_bias sinks | 1 uA out of pw_ota (stage 1, stage 2) | each OTA holds a diode-connected PMOS at IB and mirrors it |
| IBC | pw_bias sinks | 0.5 uA | spare (the StrongARM takes no static bias); left open in pw_rx, where its mirror sits at 0 V and draws nothing |
| VCT | pw_bias | sets DET's quiescent level | filtered; the centre tap of the secondary |
| DET | pw_det | 0.25 to 0.45 V over corners | PMOS pair with its body at DET: the carrier makes DET fall |
| VREF | pw_bias | 0.45 V | filtered; stage 2's DC reference and the comparator's threshold |
| BB | pw_core (stage 2) | VREF at DC | falls with the carrier (the detector's sign) |

Inner nets of the drawn core: DET, OUT1 (stage 1's output) and P2 (stage
2's input) are nets of pw_core itself and are labelled in its layout's top
cell, so benches probe them as `v(xcore.det)`, `v(xcore.out1)` and
`v(xcore.p2)` on the schematic and on the extracted netlist alike.

Polarity: the carrier makes DET, OUT1 and BB fall. pw_rx therefore wires the
comparator as INP = VREF, INN = BB, so that OUT (1 when INP > INN) is 1 while
the carrier is on, as the correlator's preamble template expects.
