#!/bin/sh
# Deliberately wrong stand-in for signoff in the layout tests: it exits with status 0 and writes no netlist.
# ----------------------------------------------------------------------------
# signoff_silent.sh: stand-in signoff that writes nothing
# ----------------------------------------------------------------------------

echo "stand-in signoff: no netlist written"
