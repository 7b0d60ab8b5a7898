#!/bin/sh
# ============================================================================
# references.sh                Steady-state references of the search, outside CI
# ============================================================================
# Run from the project's root after make netlist layout rtl:
#   sh tests/cases/references.sh
# It takes about 30 minutes on six cores. The recorded runs are:
#   tt_27      -19.0 and -19.2 dBm,   pins from +0.080 V
#   ss_m20     -18.1 and -18.3 dBm,   pins from +0.050 V
#   sample 25  -18.9 and -19.1 dBm,   pins from +0.182 V (at tt_27)
# The pins' start of sample 25 came from a scan of 1.5 us runs at 320 steps
# a period. Its landing is not monotonic in the start, because the start
# changes which way the stages' cross-coupled pairs rest at the operating
# point: +0.10 V landed at -68 mV, +0.11 V at +26 mV, +0.18 V at -6 mV and
# +0.184 V at +98 mV.

set -e
out=build/reference
signoff sim signoff/harvester.toml sensitivity --corner tt_27,ss_m20 --samples 0 --out build/refsim
mkdir -p $out

deck() {
    python3 tests/cases/reference_deck.py build/refsim/spec/sensitivity/$1/run.sp \
        --pav $3 --cm $4 $5 -o $out/$2.sp
}

deck tt_27  tt_27_a  -19.0 0.080
deck tt_27  tt_27_b  -19.2 0.080
deck ss_m20 ss_m20_a -18.1 0.050
deck ss_m20 ss_m20_b -18.3 0.050
deck tt_27  s25_a    -18.9 0.182 "--sample 25"
deck tt_27  s25_b    -19.1 0.182 "--sample 25"

# stdbuf keeps each log current, since ngspice holds its output until it exits
cd $out
for run in tt_27_a tt_27_b ss_m20_a ss_m20_b s25_a s25_b; do
    SPICE_USERINIT_DIR=. stdbuf -oL ngspice -b $run.sp > $run.log 2>&1 &
done
wait
grep -a "^reference_" *.log
