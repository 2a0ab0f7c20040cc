# ----------------------------------------------------------------------------
# extract.tcl : Magic extraction and full DRC of one drawn cell
# ----------------------------------------------------------------------------
# Run from build/layout with CELL and GDS set.

set cell $env(CELL)

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------
gds read $env(GDS)
load $cell
select top cell

# ----------------------------------------------------------------------------
# Extraction, capacitance only
# ----------------------------------------------------------------------------
# Extraction runs before the DRC because switching to the full DRC style
# leaves the high-resistance poly unrecognised as a device.
extract path ext
extract no resistance
extract all

ext2spice lvs
ext2spice -p ext -o $cell.lvs.spice

ext2spice cthresh 0
ext2spice -p ext -o $cell.spice

# ----------------------------------------------------------------------------
# Full DRC
# ----------------------------------------------------------------------------
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
set report [open $cell.drc w]
foreach {rule boxes} [drc listall why] {
    foreach box $boxes {
        set box [lmap value $box {expr {$value * 0.005}}]
        puts $report "$rule : $box"
    }
}
close $report

set status [open $cell.drc_count w]
puts $status $errors
close $status
puts "DRC errors in $cell: $errors"
quit -noprompt
