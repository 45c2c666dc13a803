# ========================================================================
# devices.tcl  unit cells drawn by the kit's Magic generators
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
# Generator parameters of each device class
# ------------------------------------------------------------------------
# Every unit is a single device without a guard ring, since the floor plan
# draws the wells, taps and rings around whole arrays. A line may add
# parameters of the generator after w and l (a resistor's nx and snake).

set class_parameters [dict create \
    mosfet    {nf 1 m 1 guard 0 topc 1 botc 1 full_metal 1 viasrc 100 viadrn 100 viagate 100} \
    capacitor {nx 1 ny 1} \
    resistor  {m 1 guard 0} \
]

# ------------------------------------------------------------------------
# One cell for each unit
# ------------------------------------------------------------------------

set count 0
foreach line $lines {
    set line [string trim $line]
    if {$line eq ""} { continue }
    if {[catch {llength $line} words] || $words < 4 || $words % 2 != 0} { fail "bad line in $list_file: $line" }
    set extra [lassign $line cell model w l]
    if {![string is double -strict $w] || ![string is double -strict $l]} { fail "bad size in $list_file: $line" }
    foreach step {draw defaults} {
        if {[info procs sky130::${model}_$step] eq ""} { fail "no Magic generator for $model" }
    }

    set defaults [sky130::${model}_defaults]
    if {![dict exists $defaults class]} { fail "the generator of $model names no device class" }
    set class [dict get $defaults class]
    if {![dict exists $class_parameters $class]} { fail "no unit parameters for $class $model" }
    foreach key [dict keys $extra] {
        if {![dict exists $defaults $key]} { fail "$model has no parameter $key: $line" }
    }

    cellname create $cell
    load $cell
    box values 0 0 0 0
    set params [dict merge $defaults [dict get $class_parameters $class] [list w $w l $l] $extra]
    sky130::${model}_draw $params

    gds write [file join $out_dir $cell.gds]
    if {![file exists [file join $out_dir $cell.gds]]} { fail "no GDS written for $cell" }
    puts "devices.tcl: wrote $cell ([string trim "$model w=$w l=$l $extra"])"
    incr count
}

if {$count == 0} { fail "no units listed in $list_file" }
quit -noprompt
