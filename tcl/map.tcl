# Map one design with one library

# Read the job from the environment, because yosys -c passes the script no
# arguments. MAP_STAT is where stat -json goes, and its folder takes the other files.
foreach name {MAP_DESIGN MAP_TOP MAP_LIBERTY MAP_STAT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "map: $name is not set"
    }
}
set design $::env(MAP_DESIGN)
set top $::env(MAP_TOP)
set liberty $::env(MAP_LIBERTY)
set stat_file $::env(MAP_STAT)

# Names of the cells a Liberty file holds
proc library_cells {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    set names {}
    foreach {whole name} [regexp -all -inline {\mcell\s*\(\s*"?([^")\s]+)"?\s*\)} $text] {
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "map: $path holds no cell"
    }
    return $names
}

# Cell counts by type of the whole design, from stat -json
proc cell_counts {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    set design [string first {"design":} $text]
    if {$design < 0 || ![regexp {"num_cells_by_type":\s*\{([^\}]*)\}} [string range $text $design end] whole block]} {
        error "map: $path gives no cell counts of the design"
    }
    set counts {}
    foreach {whole type count} [regexp -all -inline {"((?:[^"\\]|\\.)*)":\s*([0-9]+)} $block] {
        dict set counts $type $count
    }
    return $counts
}

# Whether a Liberty file has a cell whose function inverts one pin, as (!A) or A'
proc has_inverter {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    set pin {[A-Za-z_][A-Za-z0-9_]*}
    return [regexp "function\\s*:\\s*\"\\s*(\\(\\s*)?(!\\s*$pin|$pin\\s*')\\s*(\\)\\s*)?\"" $text]
}

set cells [library_cells $liberty]

# keep the source as the reference
yosys read_verilog -sv $design
yosys prep -flatten -top $top
yosys rename $top gold
yosys design -stash gold

# map the logic
yosys read_verilog -sv $design
yosys synth -flatten -top $top

# refuse registers, because dfflibmap is skipped until sdfxbp_1 is built
set registers_file [file join [file dirname $stat_file] registers.txt]
yosys select -write $registers_file {t:$_*DFF*} {t:$_DLATCH*} {t:$_SR_*} {t:$_FF_}
set file [open $registers_file r]
set registers [string trim [read $file]]
close $file
if {$registers ne ""} {
    error "map: $top has registers ([llength [split $registers \n]]), which no rule maps until sdfxbp_1 is built"
}

# note a library with no inverter, because ABC cannot map without one
if {![has_inverter $liberty]} {
    puts "map: note: [file tail $liberty] has no inverter cell, which ABC needs"
}
yosys abc -liberty $liberty
yosys opt_clean

# drop the scope records that flatten leaves for named submodules, since they hold
# no logic and no library has them
yosys delete {t:$scopeinfo}
yosys stat -liberty $liberty
yosys tee -q -o $stat_file stat -json -liberty $liberty

# check that every cell left is a library cell
set counts [cell_counts $stat_file]
set others {}
set total 0
set used {}
dict for {type count} $counts {
    if {$type ni $cells} {
        lappend others "$type ($count)"
    }
    incr total $count
    lappend used "$type $count"
}
if {[llength $others] > 0} {
    error "map: $top keeps cells that are not in the library: [join $others {, }]"
}
if {$total == 0} {
    error "map: $top maps to no cell, so nothing is checked"
}

# Prove the mapped netlist equal to the source. read_liberty without -lib gives
# each cell the logic of its function, and flatten puts that logic in place of
# the instances, because equiv_make compares the logic of two modules.
yosys rename $top gate
yosys design -copy-from gold -as gold gold
yosys read_liberty $liberty
yosys flatten gate
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_induct
yosys equiv_status -assert

puts "map: $top equal to its source in $total cells ([join $used {, }])"
