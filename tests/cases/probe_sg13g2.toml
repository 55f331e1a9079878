kind = "analog"
kit = "ihp-sg13g2"

# drawn by layout/probe.py
[[cell]]
name = "probe_sg13g2"
layout = "build/gds/probe_sg13g2.gds"
schematic = "tests/cases/probe_sg13g2.spice"
ports = "PAD VDD VSS G1 G2 S C D GATE SOURCE DRAIN PGATE PSOURCE PDRAIN RA RB CT CB"
