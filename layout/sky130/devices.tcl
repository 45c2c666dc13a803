# ========================================================================
# devices.tcl  unit transistors drawn by the kit's Magic generators
# ========================================================================
drc off
snap internal

proc fail {message} {
    puts stderr "devices.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------

foreach name {UNITS DEVICES} {
    if {![info exists ::env($name)]} { fail "set $name in the environment" }
}
set list_file $::env(UNITS)
set out_dir   $::env(DEVICES)
if {[catch {open $list_file r} channel]} { fail "cannot read $list_file" }
set lines [split [read $channel] "\n"]
close $channel
file mkdir $out_dir

# ------------------------------------------------------------------------
# One cell for each unit
# ------------------------------------------------------------------------
# Each unit is a single finger without a guard ring, since place_route.py
# draws the wells, taps and rings around whole arrays.

set count 0
foreach line $lines {
    set line [string trim $line]
    if {$line eq ""} { continue }
    if {[llength $line] != 4} { fail "bad line in $list_file: $line" }
    lassign $line cell model w l
    if {[info procs sky130::${model}_draw] eq ""} { fail "no Magic generator for $model" }

    cellname create $cell
    load $cell
    box values 0 0 0 0
    set params [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 1 full_metal 1 \
              viasrc 100 viadrn 100 viagate 100]]
    sky130::${model}_draw $params

    gds write [file join $out_dir $cell.gds]
    if {![file exists [file join $out_dir $cell.gds]]} { fail "no GDS written for $cell" }
    puts "devices.tcl: wrote $cell ($model w=$w l=$l)"
    incr count
}

if {$count == 0} { fail "no units listed in $list_file" }
quit -noprompt
