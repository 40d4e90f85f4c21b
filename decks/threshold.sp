* lastcorner threshold bench: stages of {cell} from pin {pin}
.lib "{models}" {process}
.temp 25
.param vdd=1.8 sweep_start=0 sweep_stop=1.8 sweep_step=1m

* one copy of the cell for each stage setting, with the stage on supplies of its own
{subckts}

* shared supplies, body ties and held input levels
Vvpwr VPWR 0 'vdd'
Vvgnd VGND 0 0
Vvpb VPB 0 'vdd'
Vvnb VNB 0 0
Vhigh high 0 'vdd'
Vlow low 0 0

* the swept input of every stage, which overrides the stage before an internal one
Vsweep sweep 0 0
{stages}

.dc Vsweep 'sweep_start' 'sweep_stop' 'sweep_step'
.end
