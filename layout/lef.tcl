# lef.tcl: a macro's abstract from its GDS (Magic)
# magic -dnull -noconsole -rcfile <kit magicrc> layout/lef.tcl  (make lef; CELL from the environment)
set cell $env(CELL)
gds readonly true
gds read build/gds/$cell.gds
load $cell
select top cell
# pins on their own metal, obstructions over the rest
file mkdir build/lef
lef write build/lef/$cell.lef -hide
quit -noprompt
