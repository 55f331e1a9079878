#!/usr/bin/env bash
# run from the repository root after make netlist layout
set -euo pipefail
mkdir -p build/rc_probe
sed 's/^parasitics = "c"$/parasitics = "rc"/' signoff/lna_sky130.toml > build/rc_probe/lna_sky130_rc.toml
grep -q '^parasitics = "rc"$' build/rc_probe/lna_sky130_rc.toml
signoff extract build/rc_probe/lna_sky130_rc.toml
.venv/bin/python -m kouzin.wiring build/extracted/lna_sky130.spice
signoff run build/rc_probe/lna_sky130_rc.toml --only spec --out build/rc_probe/signoff || true
