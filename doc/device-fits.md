# Device and stack fits

`make model` fits equation 7 of *Temperature Dependence in Low Power CMOS UDSM Process* to the devices of the hd cells and to the pull networks that the cells stack, and writes `build/model/NAME.toml` with its `[check]` section for each of them. `reports/devices.md` gives every figure of the committed run, and `make model-reports` refreshes it.

A stack is fitted exactly as a device is. It takes the place of the device in the inverter test structure, it runs in the same transients at the same sweep points, and its tau is the slope of the full-swing output transition against C_L/C_IN over the symmetry factor. Its fitted tau must agree with ngspice within 3 % at the nine target corners. A stack is never a contrast, so a missed target stops `make model` as a device's does.

The scaler still reads `nfet_01v8.toml` and `pfet_01v8_hvt.toml` alone. The stack fits are there so that a stage can be derated by its own pull network, and the scaler's checked reader accepts them.

## Stacks

| stack | in series | W/L of each device (um) | partner (W/L in um) | cells with this pull network | in `make model` |
|---|---|---|---|---|---|
| nfet_01v8_x2 | 2 nfet_01v8 | 0.65/0.15 | pfet_01v8_hvt (1/0.15) | nand2_1, a21o_1 | yes |
| pfet_01v8_hvt_x2 | 2 pfet_01v8_hvt | 1/0.15 | nfet_01v8 (0.65/0.15) | nor2_1, a21o_1 | yes |
| nfet_01v8_x3 | 3 nfet_01v8 | 0.65/0.15 | pfet_01v8_hvt (1/0.15) | nand3_1 | no |
| pfet_01v8_hvt_x3 | 3 pfet_01v8_hvt | 1/0.15 | nfet_01v8 (0.65/0.15) | nor3_1 | no |

The widths are those of the stacked devices of nand2_1 (N) and nor2_1 (P), both in the kit's netlist `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` and in the Magic extractions. nand3_1 and nor3_1 use the same widths. Every device of a stack has its bulk on the rail, as in the cells. Like the single devices, the stacks are given no diffusion areas, so an internal node of a stack holds the intrinsic capacitance of its devices and not the junction capacitance it has in an extracted cell.

Every gate of a stack is driven by the one fast input, so all its devices turn on together. The measurement then holds the source and body bias that the series connection sets for its own devices, which every stage switching through the stack sees whichever of its inputs switches, and it leaves out the charge on the internal node, which depends on the side inputs and belongs to the stage's own characterisation.

## Symmetry factor of a stack

Equation 3 divides the slope by the symmetry factor, which for a single device is the gate area of the test structure over that of the device, (W_N + W_P) / W for equal lengths. For a stack of k devices of width W the factor is taken over one device of the stack, (k W_N + W_P) / W_N for an N stack and (W_N + k W_P) / W_P for a P stack. The stack is thus treated as one device of width W whose conduction factor the series connection lowers, and its tau is the tau of its own device times the stack's current penalty, which lies between 1 and k. The factor cancels in Der, so it sets only the size of tau_nom and the share C of C_IN in the hand check.

## Checks

| check | applies to | bound |
|---|---|---|
| fitted tau against ngspice at the nine target corners | every device and stack | 3 % |
| tau_N at tt_025C_1v80 against C V / I_on, with C = C_IN over the symmetry factor and I_on through the whole stack at Vgs = Vds = 1.80 V | N devices and N stacks | 20 % |
| tau at tt_025C_1v80 against C / 0.6 times the integral of dV / Id over the 20 % to 80 % swing at Vgs = 1.80 V | every device and stack | 0.5 % |

C V / I_on is printed for the P devices and P stacks without a bound. Their current falls further below I_on over the swing than an N device's does, so the figure judges the P output characteristic rather than the fit, and the integral check already compares every structure's transition with its own DC characteristic.

## Three-device stacks

The three-device stacks are in the device table, and you can fit them with the others:

```
make model MODEL_DEVICES="nfet_01v8 pfet_01v8 pfet_01v8_hvt nfet_01v8_lvt pfet_01v8_lvt nfet_01v8_x2 pfet_01v8_hvt_x2 nfet_01v8_x3 pfet_01v8_hvt_x3"
```

They are left out of the default list because the rising output of pfet_01v8_hvt_x3 at six to ten times its C_IN does not settle within the first 2 ns window at any of the 19 points. Every transient then runs again with a window of 4 ns, and at three points of 8 ns, which makes the fit about three times as long. `doc/results.md` gives the measured times and the fits of a run with all four stacks.
