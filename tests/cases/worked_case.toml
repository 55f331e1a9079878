# worked case of the 5 GHz paper, section 3.2, on the SG13G2 device data
kit = "sg13g2"
frequency = "5.25g"
cp = "235f"
ls = "1.5n"
gm = "29m"

# an ideal device of Ct 103 fF and the figures it must give
[plan]
ct = "103f"
eq10_ohm = 50.3
exact_ohm = 22.1
exact_peak_ct = "667f"
paper_peak_ct = "381f"
