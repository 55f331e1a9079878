* lna_sg13g2 board and package, ideal bench elements around the block
* lg_nh, ls_nh and wire_mm come from the sizes file, or from the bench while no sizes file exists

.param board_f0=5.25g
.param board_w0={2*3.14159265359*board_f0}
.param board_q=30
.param board_block_c=100p
.param wire_nh_per_mm=1
.param wire_ohm_per_mm=0.3

* dc block, used at the source and at the load
.subckt board_dc_block a b
c1 a b {board_block_c}
.ends

* input bondwire
.subckt board_wire a b
l1 a m {wire_mm*wire_nh_per_mm*1n}
r1 m b {wire_mm*wire_ohm_per_mm}
.ends

* lg: board inductor in series with one input bondwire
.subckt board_lg a b
l1 a m1 {(lg_nh - wire_mm*wire_nh_per_mm)*1n}
r1 m1 m2 {board_w0*(lg_nh - wire_mm*wire_nh_per_mm)*1n/board_q}
x1 m2 b board_wire
.ends

* ls: bondwire from the source pad to board ground
.subckt board_ls a b
l1 a m {ls_nh*1n}
r1 m b {ls_nh/wire_nh_per_mm*wire_ohm_per_mm}
.ends
