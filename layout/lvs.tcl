# ----------------------------------------------------------------------------
# lvs.tcl : netgen match of one extracted cell against cells/
# ----------------------------------------------------------------------------
# Run from the work tree with CELL, SCHEMATICS and PDK_ROOT set.

set cell $env(CELL)
set layout_file build/layout/$cell.lvs.spice
set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# ----------------------------------------------------------------------------
# Shorted dummies
# ----------------------------------------------------------------------------
# Dummy fingers and strips have both channel ends on one net. Most are in the
# layout alone, so every such device is dropped from both netlists before the
# match.
proc drop_shorted {path filtered} {
    set source [open $path]
    set text [string map {"\n+" " "} [read $source]]
    close $source
    set kept {}
    set dropped 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
        if {[string match -nocase X* [lindex $words 0]] && $model ne ""} {
            if {[string match *fet* $model] && [lindex $words 1] eq [lindex $words 3]} {
                incr dropped
                continue
            }
            if {[string match *res* $model] && [lindex $words 1] eq [lindex $words 2]} {
                incr dropped
                continue
            }
        }
        lappend kept $line
    }
    set sink [open $filtered w]
    puts $sink [join $kept "\n"]
    close $sink
    return $dropped
}

set filtered build/layout/$cell.lvs.kept.spice
puts "Dropped [drop_shorted $layout_file $filtered] shorted dummies from the layout"

# ----------------------------------------------------------------------------
# Match
# ----------------------------------------------------------------------------
set circuit1 [readnet spice $filtered]
set circuit2 ""
set parts $cell
if {$cell eq "vaslo_slice"} {
    set parts {vaslo_preamp vaslo_strongarm vaslo_srlatch vaslo_slice}
}
if {$cell eq "vaslo_core"} {
    set parts {vaslo_preamp vaslo_strongarm vaslo_srlatch vaslo_slice vaslo_ladder
               vaslo_bias vaslo_clkdrv vaslo_core}
}
file mkdir build/layout/schematic
foreach part $parts {
    set path build/layout/schematic/$part.spice
    set dropped [drop_shorted $env(SCHEMATICS)/$part.spice $path]
    puts "Dropped $dropped shorted dummies from $part"
    if {$circuit2 eq ""} {
        set circuit2 [readnet spice $path]
    } else {
        readnet spice $path $circuit2
    }
}
lvs "$circuit1 $cell" "$circuit2 $cell" $setup build/layout/$cell.lvs.out
