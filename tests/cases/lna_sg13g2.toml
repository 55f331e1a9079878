kind = "analog"
kit = "ihp-sg13g2"

# drawn by layout/lna.py from tests/cases/lna_sg13g2_draft_sizes.spice
[[cell]]
name = "lna_sg13g2"
layout = "build/gds/lna_sg13g2.gds"
schematic = "tests/cases/lna_sg13g2_standin.spice"
ports = "RFIN LS RFOUT VDD VSS"
