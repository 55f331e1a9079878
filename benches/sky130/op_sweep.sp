operating-point sweep of one nfet_01v8 finger, 5 um by 0.15 um, at vds = 0.6 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param finger_w=5 gate_l=0.15
vd d 0 0.6
vg g 0 0.5
xm d g 0 0 sky130_fd_pr__nfet_01v8 l={gate_l} w={finger_w} nf=1
.control
set num_threads=1
echo "vgs_v id_a gm_s gm_id cgg_f cgs_f gds_s ft_hz"
foreach vgs 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 1.0 1.2
  alter vg dc=$vgs
  op
  let id = -i(vd)
  let gm = @m.xm.msky130_fd_pr__nfet_01v8[gm]
  let cgg = @m.xm.msky130_fd_pr__nfet_01v8[cgg]
  let cgs = -@m.xm.msky130_fd_pr__nfet_01v8[cgs]
  let gds = @m.xm.msky130_fd_pr__nfet_01v8[gds]
  let ft = gm / (2 * 3.14159265 * cgg)
  let ratio = gm / id
  echo "$vgs $&id $&gm $&ratio $&cgg $&cgs $&gds $&ft"
end
.endc
.end
