* inv_1 A to Y at tt_n40C_1v60, one entry of its grid, both input edges, for the audit check
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../fixtures/stages/sky130_fd_sc_hd__inv_1.spice"
.temp -40

* entry of the sample grid: index_1 point 5 and index_2 point 9 (ns and pF)
.param slew=0.1554476050 load=0.01150995378
.param vdd=1.6 ramp='slew/0.6' start=0.05

* supplies, with the body ties on their own sources
Vvpwr VPWR 0 'vdd'
Vvgnd VGND 0 0
Vvpb VPB 0 'vdd'
Vvnb VNB 0 0

* one copy of the cell for each input edge, each ramp over slew/0.6 from rail to rail
Varise arise 0 pwl(0 0 'start*1n' 0 '(start+ramp)*1n' 'vdd')
Vafall afall 0 pwl(0 'vdd' 'start*1n' 'vdd' '(start+ramp)*1n' 0)
Xrise arise VGND VNB VPB VPWR yrise sky130_fd_sc_hd__inv_1
Xfall afall VGND VNB VPB VPWR yfall sky130_fd_sc_hd__inv_1
Crise yrise 0 'load*1p'
Cfall yfall 0 'load*1p'

.tran 0.1p 1.5n

* a rising input gives cell_fall and fall_transition, a falling one cell_rise and rise_transition
.meas tran rise_a WHEN v(arise)='0.5*vdd' RISE=1
.meas tran rise_y WHEN v(yrise)='0.5*vdd' FALL=1
.meas tran fall_a WHEN v(afall)='0.5*vdd' FALL=1
.meas tran fall_y WHEN v(yfall)='0.5*vdd' RISE=1
.meas tran fall_transition TRIG v(yrise) VAL='0.8*vdd' FALL=1 TARG v(yrise) VAL='0.2*vdd' FALL=1
.meas tran rise_transition TRIG v(yfall) VAL='0.2*vdd' RISE=1 TARG v(yfall) VAL='0.8*vdd' RISE=1
.end
