# ======================================================================
# kit_dlxtp_1.tcl    kit dlxtp_1 extracted with capacitance
# ======================================================================

set cell   sky130_fd_sc_hs__dlxtp_1
set root   [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build benches kit_dlxtp_1]
set output [file join $folder $cell.spice]
set order  {VNB VPB VPWR VGND D Q GATE}

proc extract_cell {cell folder output order} {
    global env

    # GDS and cell
    if {![info exists env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    set gds [file join $env(FLOW_HOME) platforms sky130hs gds sky130_fd_sc_hs.gds]
    if {![file isfile $gds]} {
        error "no GDS $gds"
    }
    file mkdir $folder
    cd $folder
    file delete -force $output $cell.ext

    crashbackups stop
    drc off
    gds read $gds

    # Magic would load a name it lacks as a new empty cell.
    if {[cellname list exists $cell] eq 0} {
        error "$gds has no cell $cell"
    }
    load $cell
    select top cell
    expand

    # extraction
    # ext2spice lvs drops every capacitor, so cthresh 0 follows it.
    extract do local
    extract no resistance
    extract do capacitance
    extract do coupling
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $output

    # netlist
    if {![file isfile $output] || [file size $output] == 0} {
        error "no netlist written to $output"
    }
    set channel [open $output r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt $cell\\M(.*)\$" $text -> ports]} {
        error "$output has no .subckt $cell"
    }

    # The window deck connects the cell by position.
    set ports [regexp -all -inline {\S+} $ports]
    if {$ports ne $order} {
        error "$cell has ports '[join $ports]', the window deck expects '[join $order]'"
    }
    if {![regexp -nocase -line {^X\S+ .* sky130_fd_pr__[np]fet_} $text]} {
        error "$output has no transistors"
    }
}

# Magic reports an error in its script and still exits with status 0,
# so any failure leaves through exit 1.
if {[catch {extract_cell $cell $folder $output $order} problem]} {
    puts stderr "kit_dlxtp_1.tcl: $problem"
    exit 1
}
puts "kit_dlxtp_1.tcl: wrote $output"
quit -noprompt
