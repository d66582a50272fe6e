operating: node voltages of the CDS frame at the end of each write and of the read
* ----------------------------------------------------------------------------
* operating.sp    node voltages at the writes and the read
* ----------------------------------------------------------------------------

.include $ROOT/benches/timing.inc
.include $ROOT/benches/column.inc
.include $ROOT/benches/dut.inc
.option method=gear reltol=1e-4

* 5 ns before each sample switch opens, and the end of the read
.csparam write1_seen = {write1_end-5n}
.csparam write2_seen = {write2_end-5n}
.csparam read_seen   = {read1_end}
.csparam stop_time   = {read1_end+100n}
.csparam supply      = {vdd}
.csparam held_out    = {vout}

.control
tran 1n $&stop_time

* writes
meas tran write1_in     find v(in)          at=$&write1_seen
meas tran write1_casc1  find v(xdut.casc1)  at=$&write1_seen
meas tran write1_drain1 find v(xdut.drain1) at=$&write1_seen
meas tran write1_gate1  find v(xdut.gate1)  at=$&write1_seen
meas tran write2_in     find v(in)          at=$&write2_seen
meas tran write2_casc2  find v(xdut.casc2)  at=$&write2_seen
meas tran write2_drain2 find v(xdut.drain2) at=$&write2_seen
meas tran write2_gate2  find v(xdut.gate2)  at=$&write2_seen

* read
meas tran read_casc1       find v(xdut.casc1)           at=$&read_seen
meas tran read_drain1      find v(xdut.drain1)          at=$&read_seen
meas tran read_casc2       find v(xdut.casc2)           at=$&read_seen
meas tran read_drain2      find v(xdut.drain2)          at=$&read_seen
meas tran read_col1        find v(col1)                 at=$&read_seen
meas tran read_mirror_gate find v(xcolumn.mirror_gate)  at=$&read_seen
meas tran read_mirror_a    find v(xcolumn.mirror_a)     at=$&read_seen
meas tran read_mirror_b    find v(xcolumn.mirror_b)     at=$&read_seen

* cascode, switch and mirror voltages
let write1_cascode = write1_casc1 - write1_drain1
let write2_cascode = write2_casc2 - write2_drain2
let read1_cascode  = read_casc1 - read_drain1
let read2_cascode  = read_casc2 - read_drain2
let read1_switch   = 1e3 * (read_col1 - read_casc1)
let read2_switch   = 1e3 * (held_out - read_casc2)
let mirror_vsg     = supply - read_mirror_gate
let mirror_a_vsd   = supply - read_mirror_a
let mirror_b_vsd   = supply - read_mirror_b
let deliver_switch = 1e3 * (read_mirror_b - held_out)

echo "write1_in_v = $&write1_in"
echo "write1_gate1_v = $&write1_gate1"
echo "write1_drain1_v = $&write1_drain1"
echo "write1_cascode_vds_v = $&write1_cascode"
echo "write2_in_v = $&write2_in"
echo "write2_gate2_v = $&write2_gate2"
echo "write2_drain2_v = $&write2_drain2"
echo "write2_cascode_vds_v = $&write2_cascode"
echo "read_col1_v = $&read_col1"
echo "read_drain1_v = $&read_drain1"
echo "read_drain2_v = $&read_drain2"
echo "read1_cascode_vds_v = $&read1_cascode"
echo "read2_cascode_vds_v = $&read2_cascode"
echo "read1_switch_mv = $&read1_switch"
echo "read2_switch_mv = $&read2_switch"
echo "mirror_vsg_v = $&mirror_vsg"
echo "mirror_a_vsd_v = $&mirror_a_vsd"
echo "mirror_b_vsd_v = $&mirror_b_vsd"
echo "deliver_switch_mv = $&deliver_switch"
.endc
.end
