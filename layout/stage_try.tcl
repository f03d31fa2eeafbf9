source layout/vco.tcl
draw_stage
select top cell
drc check
drc catchup
puts "DRC count: [drc listall count total]"
set n 0
foreach {why boxes} [drc listall why] { puts "DRC: $why ([llength $boxes]) [lrange $boxes 0 2]" }
cellname filepath vco_stage build/layout
save vco_stage
gds write build/gds/vco_stage.gds
quit -noprompt
