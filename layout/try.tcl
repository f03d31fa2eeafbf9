set keep_open 1
source layout/vco.tcl
load vco
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC count: [drc listall count total]"
foreach {why boxes} [drc listall why] { puts "DRC: $why ([llength $boxes]) [lrange $boxes 0 2]" }
puts "BBOX [box values]"
quit -noprompt
