* egcapwatch second simulation of Miller, transition and written capacitance at signoff-typical
* Written out in full. The test runs it in a folder where pdk links to PDK_ROOT.
.lib pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6

vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vvpb vpb 0 1.8
vvnb vnb 0 0
vkapwr kapwr 0 1.8

* Edges: the driver edge of configs/waveform.toml at 0.2 ns slew (20% to 80%), which
* lasts 0.589 ns from rail to rail, with a 2 ns window after each. Precondition at 0.1 ns
* and 2.1 ns, measure the rise at 4.1 ns and the fall at 6.1 ns. The corners are copied
* out of that file and must be written again whenever its points change.
* inputiso1p_1 A switching with SLEEP low (ports A SLEEP VGND VNB VPB VPWR X)
vias ias 0 pwl(0 0
+ 0.1n 0 0.1084n 0.036 0.1224n 0.09 0.1424n 0.18 0.1768n 0.36 0.208n 0.54 0.2388n 0.72 0.2702n 0.9 0.3026n 1.08 0.3366n 1.26 0.3768n 1.44 0.4378n 1.62 0.4968n 1.71 0.5704n 1.764 0.689n 1.8
+ 2.1n 1.8 2.1084n 1.764 2.1224n 1.71 2.1424n 1.62 2.1768n 1.44 2.208n 1.26 2.2388n 1.08 2.2702n 0.9 2.3026n 0.72 2.3366n 0.54 2.3768n 0.36 2.4378n 0.18 2.4968n 0.09 2.5704n 0.036 2.689n 0
+ 4.1n 0 4.1084n 0.036 4.1224n 0.09 4.1424n 0.18 4.1768n 0.36 4.208n 0.54 4.2388n 0.72 4.2702n 0.9 4.3026n 1.08 4.3366n 1.26 4.3768n 1.44 4.4378n 1.62 4.4968n 1.71 4.5704n 1.764 4.689n 1.8
+ 6.1n 1.8 6.1084n 1.764 6.1224n 1.71 6.1424n 1.62 6.1768n 1.44 6.208n 1.26 6.2388n 1.08 6.2702n 0.9 6.3026n 0.72 6.3366n 0.54 6.3768n 0.36 6.4378n 0.18 6.4968n 0.09 6.5704n 0.036 6.689n 0)
xias ias vgnd vgnd vnb vpb vpwr xias_x sky130_fd_sc_hd__lpflow_inputiso1p_1
cias xias_x 0 1f
* inputiso1p_1 A held with SLEEP high
viah iah 0 pwl(0 0
+ 0.1n 0 0.1084n 0.036 0.1224n 0.09 0.1424n 0.18 0.1768n 0.36 0.208n 0.54 0.2388n 0.72 0.2702n 0.9 0.3026n 1.08 0.3366n 1.26 0.3768n 1.44 0.4378n 1.62 0.4968n 1.71 0.5704n 1.764 0.689n 1.8
+ 2.1n 1.8 2.1084n 1.764 2.1224n 1.71 2.1424n 1.62 2.1768n 1.44 2.208n 1.26 2.2388n 1.08 2.2702n 0.9 2.3026n 0.72 2.3366n 0.54 2.3768n 0.36 2.4378n 0.18 2.4968n 0.09 2.5704n 0.036 2.689n 0
+ 4.1n 0 4.1084n 0.036 4.1224n 0.09 4.1424n 0.18 4.1768n 0.36 4.208n 0.54 4.2388n 0.72 4.2702n 0.9 4.3026n 1.08 4.3366n 1.26 4.3768n 1.44 4.4378n 1.62 4.4968n 1.71 4.5704n 1.764 4.689n 1.8
+ 6.1n 1.8 6.1084n 1.764 6.1224n 1.71 6.1424n 1.62 6.1768n 1.44 6.208n 1.26 6.2388n 1.08 6.2702n 0.9 6.3026n 0.72 6.3366n 0.54 6.3768n 0.36 6.4378n 0.18 6.4968n 0.09 6.5704n 0.036 6.689n 0)
xiah iah vpwr vgnd vnb vpb vpwr xiah_x sky130_fd_sc_hd__lpflow_inputiso1p_1
ciah xiah_x 0 1f

* clkinvkapwr_8 A switching (ports A KAPWR VGND VNB VPB VPWR Y)
vcks cks 0 pwl(0 0
+ 0.1n 0 0.1084n 0.036 0.1224n 0.09 0.1424n 0.18 0.1768n 0.36 0.208n 0.54 0.2388n 0.72 0.2702n 0.9 0.3026n 1.08 0.3366n 1.26 0.3768n 1.44 0.4378n 1.62 0.4968n 1.71 0.5704n 1.764 0.689n 1.8
+ 2.1n 1.8 2.1084n 1.764 2.1224n 1.71 2.1424n 1.62 2.1768n 1.44 2.208n 1.26 2.2388n 1.08 2.2702n 0.9 2.3026n 0.72 2.3366n 0.54 2.3768n 0.36 2.4378n 0.18 2.4968n 0.09 2.5704n 0.036 2.689n 0
+ 4.1n 0 4.1084n 0.036 4.1224n 0.09 4.1424n 0.18 4.1768n 0.36 4.208n 0.54 4.2388n 0.72 4.2702n 0.9 4.3026n 1.08 4.3366n 1.26 4.3768n 1.44 4.4378n 1.62 4.4968n 1.71 4.5704n 1.764 4.689n 1.8
+ 6.1n 1.8 6.1084n 1.764 6.1224n 1.71 6.1424n 1.62 6.1768n 1.44 6.208n 1.26 6.2388n 1.08 6.2702n 0.9 6.3026n 0.72 6.3366n 0.54 6.3768n 0.36 6.4378n 0.18 6.4968n 0.09 6.5704n 0.036 6.689n 0)
xcks cks kapwr vgnd vnb vpb vpwr xcks_y sky130_fd_sc_hd__lpflow_clkinvkapwr_8
ccks xcks_y 0 1f
* clkinvkapwr_8 A with Y clamped at KAPWR, its level before the first edge
vckh ckh 0 pwl(0 0
+ 0.1n 0 0.1084n 0.036 0.1224n 0.09 0.1424n 0.18 0.1768n 0.36 0.208n 0.54 0.2388n 0.72 0.2702n 0.9 0.3026n 1.08 0.3366n 1.26 0.3768n 1.44 0.4378n 1.62 0.4968n 1.71 0.5704n 1.764 0.689n 1.8
+ 2.1n 1.8 2.1084n 1.764 2.1224n 1.71 2.1424n 1.62 2.1768n 1.44 2.208n 1.26 2.2388n 1.08 2.2702n 0.9 2.3026n 0.72 2.3366n 0.54 2.3768n 0.36 2.4378n 0.18 2.4968n 0.09 2.5704n 0.036 2.689n 0
+ 4.1n 0 4.1084n 0.036 4.1224n 0.09 4.1424n 0.18 4.1768n 0.36 4.208n 0.54 4.2388n 0.72 4.2702n 0.9 4.3026n 1.08 4.3366n 1.26 4.3768n 1.44 4.4378n 1.62 4.4968n 1.71 4.5704n 1.764 4.689n 1.8
+ 6.1n 1.8 6.1084n 1.764 6.1224n 1.71 6.1424n 1.62 6.1768n 1.44 6.208n 1.26 6.2388n 1.08 6.2702n 0.9 6.3026n 0.72 6.3366n 0.54 6.3768n 0.36 6.4378n 0.18 6.4968n 0.09 6.5704n 0.036 6.689n 0)
xckh ckh kapwr vgnd vnb vpb vpwr xckh_y sky130_fd_sc_hd__lpflow_clkinvkapwr_8
vckh_y xckh_y 0 1.8

.tran 1p 8.1n

.measure tran iso_switch_rise integ i(vias) from=4.1n to=6.1n
.measure tran iso_switch_fall integ i(vias) from=6.1n to=8.1n
.measure tran iso_held_rise integ i(viah) from=4.1n to=6.1n
.measure tran iso_held_fall integ i(viah) from=6.1n to=8.1n
.measure tran iso_ramp_rise integ i(vias) from=4.1n to=4.689n
.measure tran iso_ramp_fall integ i(vias) from=6.1n to=6.689n
.measure tran inv_switch_rise integ i(vcks) from=4.1n to=6.1n
.measure tran inv_switch_fall integ i(vcks) from=6.1n to=8.1n
.measure tran inv_held_rise integ i(vckh) from=4.1n to=6.1n
.measure tran inv_held_fall integ i(vckh) from=6.1n to=8.1n
.measure tran inv_ramp_rise integ i(vcks) from=4.1n to=4.689n
.measure tran inv_ramp_fall integ i(vcks) from=6.1n to=6.689n

* Charge of each switching edge up to the output's 50% crossing, and the input then
.control
run
meas tran iso_cross_rise when v(xias_x)=0.9 rise=1 from=4.1n to=6.1n
meas tran iso_input_rise find v(ias) at=iso_cross_rise
meas tran iso_bound_rise integ i(vias) from=4.1n to=iso_cross_rise
meas tran iso_cross_fall when v(xias_x)=0.9 fall=1 from=6.1n to=8.1n
meas tran iso_input_fall find v(ias) at=iso_cross_fall
meas tran iso_bound_fall integ i(vias) from=6.1n to=iso_cross_fall
meas tran inv_cross_rise when v(xcks_y)=0.9 fall=1 from=4.1n to=6.1n
meas tran inv_input_rise find v(cks) at=inv_cross_rise
meas tran inv_bound_rise integ i(vcks) from=4.1n to=inv_cross_rise
meas tran inv_cross_fall when v(xcks_y)=0.9 rise=1 from=6.1n to=8.1n
meas tran inv_input_fall find v(cks) at=inv_cross_fall
meas tran inv_bound_fall integ i(vcks) from=6.1n to=inv_cross_fall
quit
.endc
.end
