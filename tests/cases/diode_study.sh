#!/bin/sh
# ============================================================================
# diode_study.sh               Pin diode study on the sign-off decks, outside CI
# ============================================================================
# Run from the project's root after make netlist layout rtl:
#   sh tests/cases/diode_study.sh
# The signoff folder build/base also gives the figures without diodes. Every
# ngspice run is pinned to cores 4 to 7, four at a time with one thread
# each, and writes its wall time to wall.txt beside its log.

set -e

base=build/base
out=build/diode
python=.venv/bin/python

# The mismatch rows are left out, because the study reads only the corner
# decks and the 30 samples would hold every slot for about ten minutes. A
# missed row must not stop the study, since poweron is missed at every corner.
taskset -c 4-7 signoff sim signoff/harvester.toml overstress poweron sensitivity pce \
    --corner ss_m20,ff_85 --samples 0 -j 4 --out $base || true
rm -rf $out
$python tests/cases/diode_study.py decks $base --areas 0,2,5,10,20,40 -o $out

# stdbuf keeps each log current, since ngspice holds its output until it exits
runs() {
    xargs -P 4 -L 1 sh -c 'cd "$0" && start=$(date +%s) &&
        SPICE_USERINIT_DIR="$PWD" taskset -c 4-7 stdbuf -oL ngspice -b "$1" \
            > "${1%.sp}.log" 2>&1; echo "$(( $(date +%s) - start )) s" > wall.txt' < $1
}

# searches first, since the current runs take their Pav
runs $out/searches.txt
$python tests/cases/diode_study.py currents $out
cat $out/currents.txt $out/transients.txt > $out/rest.txt
runs $out/rest.txt
$python tests/cases/diode_study.py report $out
