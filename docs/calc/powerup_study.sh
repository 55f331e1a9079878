#!/usr/bin/env bash
# run from the repository root after make netlist
set -euo pipefail
work=$(mktemp -d)
grep -vi '^xms' build/netlist/lna_sky130.raw.spice > "$work/without_startup.spice"
cp build/netlist/lna_sky130.raw.spice "$work/with_startup.spice"
for netlist in with_startup without_startup; do
    for ramp in 10e-9 10e-6 10e-3; do
        step=$(python3 -c "print('%g' % ($ramp / 200))")
        stop=$(python3 -c "print('%g' % max($ramp * 3, 2e-6))")
        probe=$(python3 -c "print('%g' % (0.99 * max($ramp * 3, 2e-6)))")
        folder="$work/${netlist}_$ramp"
        mkdir -p "$folder"
        sed -e "s#NETLIST#$work/$netlist.spice#" -e "s/RAMP/$ramp/" -e "s/STEP/$step/" -e "s/at=STOP/at=$probe/" -e "s/STOP/$stop/" \
            -e "s#sizes/sky130.spice#$PWD/sizes/sky130.spice#" docs/calc/powerup_study.sp > "$folder/deck.sp"
        current=$(cd "$folder" && SPICE_USERINIT_DIR="$OLDPWD/benches/sky130" ngspice -b deck.sp 2>&1 | awk '/^idd_end/ {print $3}')
        echo "$netlist ramp $ramp s: idd $current A"
    done
done
