# Cell count of the logic in the kit's standard cells
# Run as: yosys -c rtl/cells.tcl, with OTTRA_BUILD naming the output folder.

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build $::env(OTTRA_BUILD)
set sources {
    rtl/ottra_pkg.sv rtl/ottra_sync.sv rtl/ottra_reset_sync.sv rtl/ottra_thermometer.sv rtl/ottra_prbs.sv
    rtl/ottra_rx_fifo.sv rtl/ottra_rx_lane.sv rtl/ottra_dll.sv rtl/ottra_rx_sequencer.sv
    rtl/ottra_rx.sv rtl/ottra_tx.sv
}
file mkdir $build

# Read both tops once
yosys read_slang {*}$sources --top ottra_tx --top ottra_rx
yosys design -save parsed

proc count_cells {report} {
    set handle [open $report r]
    set text [read $handle]
    close $handle
    set cells ""
    set flops 0
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\d+)\s+\S+\s+cells$} $line -> count]} {
            set cells $count
        } elseif {[regexp {^\s*(\d+)\s+\S+\s+sg13g2_s?df\w+$} $line -> count]} {
            incr flops $count
        }
    }
    if {$cells eq ""} {
        error "no cell count in $report"
    }
    return [list $cells $flops]
}

# Map each top to the kit's cells
set total 0
foreach top {ottra_tx ottra_rx} {
    puts "cells: synthesising $top"
    yosys design -load parsed
    # Skip the SAT sweep of the default ABC script, which runs for hours on the lane counters
    yosys synth -top $top -flatten -noabc
    yosys dfflibmap -liberty $liberty
    yosys abc -script {+strash;dc2;&get,-n;&dch,-f;&nf;&put} -liberty $liberty
    yosys opt_clean -purge
    yosys tee -q -o $build/$top.stat stat -liberty $liberty
    lassign [count_cells $build/$top.stat] cells flops
    puts "cells_$top = $cells"
    puts "flops_$top = $flops"
    set total [expr {$total + $cells}]
}
puts "cells_total = $total"
