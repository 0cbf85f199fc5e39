# pw_rx_lef.tcl: the macro's abstract from its GDS (Magic)
# magic -dnull -noconsole -rcfile <kit magicrc> layout/pw_rx_lef.tcl  (make lef)
gds readonly true
gds read build/gds/pw_rx.gds
load pw_rx
select top cell
# pins: direction and use
foreach {p c u} {RFP input analog RFN input analog VCT output analog CLK input signal
                 DOUT output signal VDD inout power VSS inout ground} {
  port $p class $c
  port $p use $u
}
# pins on their own metal, obstructions over the rest
file mkdir build/lef
lef write build/lef/pw_rx.lef -hide
quit -noprompt
