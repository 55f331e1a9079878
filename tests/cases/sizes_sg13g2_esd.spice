* sizes of lna_sg13g2 for the board model tests, with the diodes of the sg13g2 zin bench
.param esd_w=1.3 esd_l=27.7 esd_area=36.01 esd_perim=58
.param wire_mm=1 lg_nh=5.2 ls_nh=1
