* pw_ota: two-stage Miller OTA

.subckt pw_ota INP INN OUT IB VDD VSS

* reference diode, 1 uA
* gm/ID 18 at L 1u; L 1u for matching
XMB   IB   IB   VDD  VDD  sg13_lv_pmos w=3.75u l=1u ng=1
* tail: 8 units of MB, 8 uA
XM5   TAIL IB   VDD  VDD  sg13_lv_pmos w=30u   l=1u ng=8
* output load: 10 units of MB, 10 uA
XM7   OUT  IB   VDD  VDD  sg13_lv_pmos w=37.5u l=1u ng=10

* input pair, own n-well
* gm/ID 22 at L 1u, 4 uA each
* WL 30 um2 each for offset
XM1   D1   INN  TAIL TAIL sg13_lv_pmos w=30u l=1u ng=4
XM2   X    INP  TAIL TAIL sg13_lv_pmos w=30u l=1u ng=4

* NMOS mirror load
* gm/ID 15 at L 2u, 4 uA each
XM3   D1   D1   VSS  VSS  sg13_lv_nmos w=4u l=2u ng=2
XM4   X    D1   VSS  VSS  sg13_lv_nmos w=4u l=2u ng=2

* second stage, 10 uA
* M3's density: no systematic offset
XM6   OUT  X    VSS  VSS  sg13_lv_nmos w=10u l=2u ng=4

* Miller capacitor, 0.183 pF
XCC   OUT  CZ   cap_cmim w=11u l=11u
* nulling resistor, 40 k
* 8 units under CC, zero ~26 MHz
XRZ   CZ   X    VSS  rppd w=0.5u l=78u b=0
* X clamp: diode from X to OUT, off in the loop (X - OUT ~0 V);
* at the low rail it holds X ~VTn above OUT, so M6 comes out fast
XMQ   X    X    OUT  VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends pw_ota
