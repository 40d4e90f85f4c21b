* inv_1 switching threshold at tt_n40C_1v60 from a slow ramp, for the threshold test
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../fixtures/stages/sky130_fd_sc_hd__inv_1.spice"
.temp -40
.param vdd=1.6

Vvpwr VPWR 0 'vdd'
Vvgnd VGND 0 0
Vvpb VPB 0 'vdd'
Vvnb VNB 0 0

* rail to rail in 100 ns each way, with no load on Y
Va a 0 pwl(0 0 10n 0 110n 'vdd' 120n 'vdd' 220n 0)
Xdut a VGND VNB VPB VPWR y sky130_fd_sc_hd__inv_1

.tran 0.05n 230n

* input where the output crosses it, on the rising and on the falling ramp
.meas tran vm_rise FIND v(a) WHEN v(y)=v(a) CROSS=1
.meas tran vm_fall FIND v(a) WHEN v(y)=v(a) CROSS=2
.end
