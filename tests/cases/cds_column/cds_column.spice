* cds_column: cds_column from switch_dummy_column, pair_inter_column, storage_array_column
.subckt cds_column col1 out rd rd_b vbn vpb vdd vss

* difference mirror, its input and output switches and gate hold
xmirror mirror_a mirror_b mirror_gate vdd vdd pair_inter_column
xconnect mirror_a col1 rd rd_b vdd vss switch_dummy_column
xdeliver mirror_b out rd rd_b vdd vss switch_dummy_column
xhold vpb mirror_gate rd_b rd vdd vss switch_dummy_column

* level-shift follower and its sink, both off outside a read
xenable follower_drain rd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xfollower follower_drain col1 mirror_gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xsink mirror_gate vbn sink_drain vss sky130_fd_pr__nfet_01v8 w=1 l=2
xsink_on sink_drain rd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* mirror loop compensation on the column line
xcomp col1 vss storage_array_column
.ends cds_column

* switch_dummy_column: switch_dummy type=cmos w=1 l=0.15
.subckt switch_dummy_column a b on on_b vdd vss

* nfet switch and its dummy on side b
xswitch_n a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdummy_n b on_b b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* pfet switch and its dummy on side b
xswitch_p a on_b b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdummy_p b on b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends switch_dummy_column

* pair_inter_column: pair_inter type=p w=40 l=4 fingers=4 pattern=ABBA dummies=1 gates=common
.subckt pair_inter_column drain_a drain_b gate source vdd

* side a
xpair_a0 drain_a gate source vdd sky130_fd_pr__pfet_01v8 w=10 l=4
xpair_a1 drain_a gate source vdd sky130_fd_pr__pfet_01v8 w=10 l=4
xpair_a2 drain_a gate source vdd sky130_fd_pr__pfet_01v8 w=10 l=4
xpair_a3 drain_a gate source vdd sky130_fd_pr__pfet_01v8 w=10 l=4

* side b
xpair_b0 drain_b gate source vdd sky130_fd_pr__pfet_01v8 w=10 l=4
xpair_b1 drain_b gate source vdd sky130_fd_pr__pfet_01v8 w=10 l=4
xpair_b2 drain_b gate source vdd sky130_fd_pr__pfet_01v8 w=10 l=4
xpair_b3 drain_b gate source vdd sky130_fd_pr__pfet_01v8 w=10 l=4

* end dummies, gates on the body; the inner ones share the row's end diffusions
xdummy0_0 source vdd source vdd sky130_fd_pr__pfet_01v8 w=10 l=4
xdummy1_0 source vdd source vdd sky130_fd_pr__pfet_01v8 w=10 l=4
.ends pair_inter_column

* storage_array_column: storage_array w=10 l=4 rows=2 columns=6 plate=vss
.subckt storage_array_column gate vss

* row 0
xunit0_0 vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
xunit0_1 vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
xunit0_2 vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
xunit0_3 vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
xunit0_4 vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
xunit0_5 vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4

* row 1
xunit1_0 vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
xunit1_1 vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
xunit1_2 vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
xunit1_3 vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
xunit1_4 vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
xunit1_5 vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
.ends storage_array_column
