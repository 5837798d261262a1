#!/bin/sh
# Deliberately wrong stand-in for signoff in the layout tests: it exits with status 0 and writes every netlist empty.
# ----------------------------------------------------------------------------
# signoff_empty.sh: stand-in signoff that writes empty netlists
# ----------------------------------------------------------------------------

# arguments
to=""
cells=""
while [ "$#" -gt 0 ]; do
    case "$1" in
        --to)      to="$2"; shift ;;
        --out|-j)  shift ;;
        sky130_*)  cells="$cells $1" ;;
    esac
    shift
done

# empty netlists
for cell in $cells; do
    : > "$to/$cell.spice"
done
