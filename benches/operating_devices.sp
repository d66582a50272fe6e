operating_devices: drain voltage against saturation voltage of the read path, schematic only
* ----------------------------------------------------------------------------
* operating_devices.sp    saturation margins at the end of the read
* ----------------------------------------------------------------------------

.include $ROOT/benches/timing.inc
.include $ROOT/benches/column.inc
.include $ROOT/benches/dut.inc
.option method=gear reltol=1e-4

.csparam read_seen = {read1_end}
.csparam stop_time = {read1_end+100n}

.control
save @m.xdut.xcore.xcas1_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcas1_0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcas2_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcas2_0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcolumn.xmirror.xpair_a0.msky130_fd_pr__pfet_01v8[vds] @m.xcolumn.xmirror.xpair_a0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcolumn.xmirror.xpair_b0.msky130_fd_pr__pfet_01v8[vds] @m.xcolumn.xmirror.xpair_b0.msky130_fd_pr__pfet_01v8[vdsat]
tran 1n $&stop_time

* cascodes and the mirror's two sides
meas tran cascode1_vds   find @m.xdut.xcore.xcas1_0.msky130_fd_pr__nfet_01v8[vds]   at=$&read_seen
meas tran cascode1_vdsat find @m.xdut.xcore.xcas1_0.msky130_fd_pr__nfet_01v8[vdsat] at=$&read_seen
meas tran cascode2_vds   find @m.xdut.xcore.xcas2_0.msky130_fd_pr__nfet_01v8[vds]   at=$&read_seen
meas tran cascode2_vdsat find @m.xdut.xcore.xcas2_0.msky130_fd_pr__nfet_01v8[vdsat] at=$&read_seen
meas tran mirror_a_vds   find @m.xcolumn.xmirror.xpair_a0.msky130_fd_pr__pfet_01v8[vds]   at=$&read_seen
meas tran mirror_a_vdsat find @m.xcolumn.xmirror.xpair_a0.msky130_fd_pr__pfet_01v8[vdsat] at=$&read_seen
meas tran mirror_b_vds   find @m.xcolumn.xmirror.xpair_b0.msky130_fd_pr__pfet_01v8[vds]   at=$&read_seen
meas tran mirror_b_vdsat find @m.xcolumn.xmirror.xpair_b0.msky130_fd_pr__pfet_01v8[vdsat] at=$&read_seen

echo "cascode1_vds_v = $&cascode1_vds"
echo "cascode1_vdsat_v = $&cascode1_vdsat"
echo "cascode2_vds_v = $&cascode2_vds"
echo "cascode2_vdsat_v = $&cascode2_vdsat"
echo "mirror_a_vds_v = $&mirror_a_vds"
echo "mirror_a_vdsat_v = $&mirror_a_vdsat"
echo "mirror_b_vds_v = $&mirror_b_vds"
echo "mirror_b_vdsat_v = $&mirror_b_vdsat"
.endc
.end
