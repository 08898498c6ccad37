#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}

# Under the project's make, its exported SYNTH_SCRIPT (the flow's Makefile uses that name too) and its
# make flags would reach the flow's make.
unset SYNTH_SCRIPT MAKEFLAGS MFLAGS MAKELEVEL
make -s -C "$root" build/logic/lierz_logic.v

# a fresh run: the flow's make does not see a changed SDC
mkdir -p "$work"
cd "$work"
work=$(pwd)
rm -rf logs objects reports results
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
