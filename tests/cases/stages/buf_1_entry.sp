* buf_1 A to X at one entry of its grid, both input edges, for the stage crossings check
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../fixtures/stages/sky130_fd_sc_hd__buf_1.spice"
.temp 25

* entry of the sample grid: index_1 point 1 and index_2 point 7 (ns and pF)
.param slew=0.01 load=0.01847466217186252
.param vdd=1.8 ramp='slew/0.6' start=0.05

* supplies, with the body ties on their own sources
Vvpwr VPWR 0 'vdd'
Vvgnd VGND 0 0
Vvpb VPB 0 'vdd'
Vvnb VNB 0 0

* one copy of the cell for each input edge, each ramp over slew/0.6 from rail to rail
Varise arise 0 pwl(0 0 'start*1n' 0 '(start+ramp)*1n' 'vdd')
Vafall afall 0 pwl(0 'vdd' 'start*1n' 'vdd' '(start+ramp)*1n' 0)
Xrise arise VGND VNB VPB VPWR xrise sky130_fd_sc_hd__buf_1
Xfall afall VGND VNB VPB VPWR xfall sky130_fd_sc_hd__buf_1
Crise xrise 0 'load*1p'
Cfall xfall 0 'load*1p'

.tran 0.1p 1.5n

* 50 % crossings of the input, the internal net and the output
.meas tran rise_a WHEN v(arise)='0.5*vdd' RISE=1
.meas tran rise_mid WHEN v(xrise.a_27_47#)='0.5*vdd' FALL=1
.meas tran rise_x WHEN v(xrise)='0.5*vdd' RISE=1
.meas tran fall_a WHEN v(afall)='0.5*vdd' FALL=1
.meas tran fall_mid WHEN v(xfall.a_27_47#)='0.5*vdd' RISE=1
.meas tran fall_x WHEN v(xfall)='0.5*vdd' FALL=1

* 20-80 % slews of the internal net and the output
.meas tran rise_mid_slew TRIG v(xrise.a_27_47#) VAL='0.8*vdd' FALL=1 TARG v(xrise.a_27_47#) VAL='0.2*vdd' FALL=1
.meas tran rise_x_slew TRIG v(xrise) VAL='0.2*vdd' RISE=1 TARG v(xrise) VAL='0.8*vdd' RISE=1
.meas tran fall_mid_slew TRIG v(xfall.a_27_47#) VAL='0.2*vdd' RISE=1 TARG v(xfall.a_27_47#) VAL='0.8*vdd' RISE=1
.meas tran fall_x_slew TRIG v(xfall) VAL='0.8*vdd' FALL=1 TARG v(xfall) VAL='0.2*vdd' FALL=1
.end
