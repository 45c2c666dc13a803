#!/bin/sh
# ========================================================================
# box_symbols.sh  types out the box symbols of the bioamp parts
# ========================================================================
# usage: sh box_symbols.sh, from circuits/sky130; each pin line is "name dir x y"
set -e

box() {
    name=$1
    desc=$2
    {
        echo "v {xschem version=3.4.5 file_version=1.2"
        echo "* ========================================================================"
        echo "* $name.sym  $desc, typed by box_symbols.sh"
        echo "* ========================================================================"
        echo "}"
        echo "G {}"
        echo "K {type=subcircuit"
        echo "format=\"@name @pinlist @symname\""
        echo "template=\"name=x1\""
        echo "}"
        echo "V {}"
        echo "S {}"
        echo "E {}"
        echo "B 4 -60 -40 60 40 {}"
        while read -r pin dir x y; do
            [ -z "$pin" ] && continue
            if [ "$x" -lt -60 ]; then
                echo "L 4 $x $y -60 $y {}"; tx=$((x + 25)); ty=$((y - 8))
            elif [ "$x" -gt 60 ]; then
                echo "L 4 60 $y $x $y {}"; tx=$((x - 45)); ty=$((y - 8))
            elif [ "$y" -lt -40 ]; then
                echo "L 4 $x $y $x -40 {}"; tx=$((x - 8)); ty=$((y + 25))
            else
                echo "L 4 $x 40 $x $y {}"; tx=$((x - 8)); ty=$((y - 35))
            fi
            echo "B 5 $((x * 10 - 25))e-1 $((y * 10 - 25))e-1 $((x * 10 + 25))e-1 $((y * 10 + 25))e-1 {name=$pin dir=$dir}"
            echo "T {$pin} $tx $ty 0 0 0.12 0.12 {}"
        done
        echo "T {@symname} -50 -10 0 0 0.2 0.2 {}"
        echo "T {@name} 0 -60 0 0 0.2 0.2 {}"
    } > "$name.sym"
}

box bias_cell "constant-gm bias cell" <<PINS
VDD inout -20 -60
VSS inout -20 60
VBP inout 80 -20
VBN inout 80 20
PINS

box vcm_generator "VCM generator and its filter" <<PINS
VDD inout -20 -60
VSS inout -20 60
VBP inout -80 -20
VCM inout 80 -20
VCMF inout 80 20
PINS

box level_shifter "level shifter of the DC feedback" <<PINS
VDD inout 0 -60
VSS inout -20 60
VBN inout 20 60
IN in 80 0
OUT out -80 0
PINS

box rst_element "RST fast-settle element" <<PINS
VDD inout -20 -60
VSS inout 40 60
VBP inout 20 -60
VCM inout 0 60
RST in -40 60
A inout -80 0
B inout 80 0
A2 inout -80 20
B2 inout 80 20
GATE inout 40 -60
PINS
