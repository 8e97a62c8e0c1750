#!/bin/sh
set -e
sch=$1
out=$2
mkdir -p "$(dirname "$out")" "$HOME/.xschem"
xschem -n -s -q -x --rcfile cells/xschemrc \
    --tcl 'set top_is_subckt 1; set undo_type memory' \
    -o "$(dirname "$out")" --netlist_filename "$(basename "$out")" "$sch"
grep -q '^\.subckt' "$out"
