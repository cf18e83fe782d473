# ----------------------------------------------------------------------
# slack.tcl  Worst slack of the routed counter at one corner
# ----------------------------------------------------------------------

# ---------------------------------------------------------------- load
set corner $::env(FLOW_CORNER)

read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_ODB)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
read_spef    $::env(FLOW_SPEF)

# ---------------------------------------------------------------- annotation
# CTS leaves dummy loads (clkload*) whose outputs drive nothing. Any other
# driver without parasitics means the SPEF does not match the database.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set listing 0
foreach line [split $annotation "\n"] {
    if {[regexp {^Found \d+ unannotated drivers} $line]} {
        set listing 1
        continue
    }
    if {[regexp {^Found} $line]} {
        set listing 0
        continue
    }
    set pin [string trim $line]
    if {!$listing || $pin eq ""} {
        continue
    }
    set net [get_nets -quiet -of_objects [get_pins $pin]]
    if {$net eq "" || $net eq "NULL"} {
        continue
    }
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    if {[llength $loads] > 0} {
        error "$corner: $pin drives [llength $loads] pins and has no parasitics"
    }
}

# ---------------------------------------------------------------- slack
foreach {check type} {setup max hold min} {
    set slack [worst_slack -$type]
    if {abs($slack) > 1e6} {
        error "$corner: no constrained $check path"
    }
    puts [format "%s_%s_ns = %.4f" $check $corner $slack]
}

# ---------------------------------------------------------------- size
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
foreach inst [$block getInsts] {
    if {![[$inst getMaster] isFiller]} {
        incr cells
    }
}
set core [$block getCoreArea]
puts [format "cell_count = %d" $cells]
puts [format "core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
