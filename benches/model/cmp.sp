model cmp: the comparator's trip point and decision delay
.include header.spice
.include cells.spice

* INN = VREF + rc + span r: r ramps -1..+1 over 64 decisions (0.5 to
* 8.5 us), then -5 and +5 for the decision delay
.param rc = 0
.param span = 0.4
.option method=gear reltol=1e-4 klu
VDD vdd 0 {vdd}
XBIAS vdd 0 ibd ib1 ib2 ibc vct vref pw_bias
* the bias's loads, as in pw_rx
VLD vdd ibd 0
VL1 vdd ib1 0
VL2 vdd ib2 0
XCVR vref 0 cap_cmim w=58u l=58u
VR rr 0 PWL(0 -1 0.5u -1 8.5u 1 8.95u 1 8.96u -5 9.45u -5 9.46u 5)
BR rs 0 V = v(vref) + {rc} + {span} * v(rr)
VAC rs rs2 DC 0 AC 1
RS rs2 inn 1k
XCMP vref inn clk dout vdd 0 pw_cmp
.csparam vddc = {vdd}
.nodeset v(xcmp.ql)=0 v(xcmp.qb)={vdd}
.ic v(xcmp.ql)=0 v(xcmp.qb)={vdd}
* CLK through a small buffer's output resistance (500 ohm, as the comparator row)
VCLK clk0 0 PULSE(0 {vdd} 0 100p 100p 62.4n 125n)
RCLK clk0 clk 500

.save v(dout) v(rr) v(inn) v(xcmp.gn)
.control
set noaskquit
let hv = vddc / 2
* three passes: +-400, +-16, +-1 mV about the last trip
set rcs = 0
foreach sp 0.4 0.016 0.001
  alterparam rc = $rcs
  alterparam span = $sp
  reset
  tran 0.5n 9.8u 0 0.5n
  meas tran tfl when v(dout)=$&hv fall=1 td=0.5u
  let k = floor(tfl / 125n)
  let tck = k * 125n
  meas tran rt find v(rr) at=$&tck
  if rt < -0.95
    echo "cmp: the trip lies below the pass"
    quit 1
  end
  let c = $rcs + $sp * rt
  set rcs = $&c
end
let trip = $rcs
meas tran tq1 when v(dout)=$&hv rise=1 td=9.0u
meas tran tq2 when v(dout)=$&hv fall=1 td=9.5u
let dq1 = tq1 - 9.0u
let dq2 = tq2 - 9.5u
echo "cmp trip_v $&trip"
echo "cmp tcq_rise_s $&dq1"
echo "cmp tcq_fall_s $&dq2"
* the input filter: INN to the pair's gate
ac dec 40 1e5 1e9
let hin = mag(v(xcmp.gn) / v(inn))
let hlv = hin[0] / sqrt(2)
meas ac fin when hin=$&hlv fall=1
let tau_in = 1 / (2 * 3.14159265358979 * fin)
echo "cmp tau_in_s $&tau_in"
.endc
.end
