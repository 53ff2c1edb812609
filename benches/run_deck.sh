#!/bin/sh
# Run a bench deck in plain ngspice at a named process corner
# usage: benches/run_deck.sh DECK PROCESS TEMP VDD NETLIST [OUTDIR]
set -eu
deck=$1
process=$2
temp=$3
vdd=$4
netlist=$5
outdir=${6:-build/decks}

# Put the models, corner and cell in front of the deck's own lines, as
# sign-off does for its corners
mkdir -p "$outdir"
run="$outdir/$(basename "$deck" .sp)_${process}_${temp}"
{
    head -n 1 "$deck"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    echo ".include $netlist"
    tail -n +2 "$deck"
} > "$run.sp"

# Run it and show the figures
echo "running $run.sp"
ngspice -b "$run.sp" > "$run.log" 2>&1
grep -E '^[a-z_0-9]+ *= ' "$run.log" || { echo "no figures, see $run.log"; exit 1; }
