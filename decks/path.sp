* lastcorner timed path: ten cells of sky130_fd_sc_hd at {corner}
.lib "{models}" {process}
{netlists}
.temp {temp}
.param vdd={vdd} ramp=800p start=100p tstep=1p tstop=10n lo=0 hi=1

* supplies, with the body ties on their own sources
Vvpwr VPWR 0 'vdd'
Vvgnd VGND 0 0
Vvpb VPB 0 'vdd'
Vvnb VNB 0 0

* path input: one full-swing ramp from lo to hi
Vpath_in path_in 0 pwl(0 'lo*vdd' 'start' 'lo*vdd' 'start+ramp' 'hi*vdd')

* the chain, side inputs tied to VPWR or VGND at their non-controlling levels
Xu1 path_in VGND VNB VPB VPWR n1 sky130_fd_sc_hd__inv_1
Xu2 n1 VPWR VGND VNB VPB VPWR n2 sky130_fd_sc_hd__nand2_1
Xu3 n2 VGND VGND VNB VPB VPWR n3 sky130_fd_sc_hd__nor2_1
Xu4 n3 VPWR VGND VGND VNB VPB VPWR n4 sky130_fd_sc_hd__a21o_1
Xu5 n4 VGND VNB VPB VPWR n5 sky130_fd_sc_hd__buf_1
Xu6 n5 VGND VGND VGND VNB VPB VPWR n6 sky130_fd_sc_hd__mux2_1
Xu7 n6 VGND VNB VPB VPWR n7 sky130_fd_sc_hd__inv_1
Xu8 VPWR n7 VGND VNB VPB VPWR n8 sky130_fd_sc_hd__nand2_1
Xu9 VGND n8 VGND VNB VPB VPWR n9 sky130_fd_sc_hd__nor2_1
Xu10 VGND VGND n9 VGND VNB VPB VPWR path_out sky130_fd_sc_hd__a21o_1

* load of the last output: the input of an inv_1
Xu11 path_out VGND VNB VPB VPWR load_y sky130_fd_sc_hd__inv_1

.tran 'tstep' 'tstop'
.end
