# Antenna check of one drawn block (CELL, GDS from the environment) with the kit's partial-ratio rules

set cell $env(CELL)
gds read $env(GDS)
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts "antenna: $env(GDS) holds no cell $cell"
    quit -noprompt
}
load $cell
select top cell
expand
extract do local
extract all

# devices extracted, so that an empty or unread layout never passes
set devices 0
foreach ext [glob -nocomplain *.ext] {
    set f [open $ext]
    foreach line [split [read $f] \n] {
        if {[string match "device *" $line]} { incr devices }
    }
    close $f
}
puts "antenna: $devices device records extracted"

# Magic prints each violation only in debug mode; the feedback count is the total.
feedback clear
antennacheck debug
antennacheck
puts "antenna: [feedback count] error areas"
quit -noprompt
