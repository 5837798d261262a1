#!/bin/sh
# Deliberately failing stand-in for signoff in the layout tests: it prints two lines and exits with status 3.
# ----------------------------------------------------------------------------
# signoff_exit3.sh: stand-in signoff that fails
# ----------------------------------------------------------------------------

echo "stand-in signoff: first line"
echo "stand-in signoff: exiting with status 3"
exit 3
