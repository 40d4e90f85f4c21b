* buf_1 stages as two separate inverters at tt_025C_1v80, for the threshold test
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.param vdd=1.8

* each inverter on a supply of its own, both driven by one swept input
Vfirst vdd_first 0 'vdd'
Vsecond vdd_second 0 'vdd'
Vvpb VPB 0 'vdd'
Vvnb VNB 0 0
Vin in 0 0

* devices of tests/fixtures/stages/sky130_fd_sc_hd__buf_1.spice with their sizes:
* X0 and X3 drive a_27_47# from A, X1 and X2 drive X from a_27_47#
X0 vdd_first in first VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11455 pd=1.08 as=0.2054 ps=2.1 w=0.79 l=0.15
X3 0 in first VNB sky130_fd_pr__nfet_01v8 ad=0.0754 pd=0.81 as=0.1352 ps=1.56 w=0.52 l=0.15
X1 second in 0 VNB sky130_fd_pr__nfet_01v8 ad=0.1352 pd=1.56 as=0.0754 ps=0.81 w=0.52 l=0.15
X2 second in vdd_second VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2054 pd=2.1 as=0.11455 ps=1.08 w=0.79 l=0.15

.dc Vin 0 1.8 0.5m

* threshold of each inverter and the current it draws from its own supply there
.meas dc first_vm FIND v(in) WHEN v(first)=v(in)
.meas dc first_im FIND i(vfirst) WHEN v(first)=v(in)
.meas dc second_vm FIND v(in) WHEN v(second)=v(in)
.meas dc second_im FIND i(vsecond) WHEN v(second)=v(in)
.end
