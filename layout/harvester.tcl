# ============================================================================
# harvester.tcl                Layout of block harvester from its sizing
# ============================================================================

package require json

set layout_dir [file dirname [file normalize [info script]]]
set root       [file dirname $layout_dir]
if {[info exists env(PUMPSIZER_SIZING)]} {
    set sizing_path [file normalize $env(PUMPSIZER_SIZING)]
} else {
    set sizing_path [file join $root designs harvester915 sizing.json]
}
if {[info exists env(PUMPSIZER_GDS)]} {
    set gds_path [file normalize $env(PUMPSIZER_GDS)]
} else {
    set gds_path [file join $root build gds harvester.gds]
}

# ----------------------------------------------------------------------------
# Draw
# ----------------------------------------------------------------------------

# Any error ends magic with a non-zero status, so make never takes a partial
# layout for a finished one.
if {[catch {
    foreach part {devices stage switch protect chain} {
        source [file join $layout_dir $part.tcl]
    }
    set handle [open $sizing_path r]
    set sizing [json::json2dict [read $handle]]
    close $handle

    units microns
    snap internal
    load harvester
    chain::build $sizing
    select top cell
    writeall force
    gds write $gds_path
} message]} {
    puts stderr "harvester.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
puts "harvester.tcl: wrote $gds_path"
quit -noprompt
