* outbuf: Miller output stage of the CFIA loop
* PMOS-input common-source stage (gate = IN = the CFIA's OC) near the current density of the CFIA's
* PMOS load mirror (lvt W/L 2.5 at 9-10 uA there, W/L 12.6, about 5x, here at 45-50 uA), so OC rests near
* the mirror diode's level x; what is left of OC - x sets the driver's W (below).
* NMOS current-source load from IB; C_m with a nulling resistor from OUT to IN.
* f_u = (Gm2/2) / (2 pi C_m); output pole gm_p / (2 pi C_L) with C_L = 10 pF: several MHz (hand estimate).
.subckt outbuf IN OUT IB VDD VSS
* IB diode, 5 uA, W/L 1 at L = 2 like its copy XMN
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1
* current-source load, 1:8 of IB (40 uA by ratio, 45-50 uA at OUT = VMID where its V_DS is above the
* diode's); sinks the 10 pF slew and holds OUT down to 0.16 V
XMN OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} nf=1
* CS driver at the mirror's density and L (W/L 12.6 against 2.5, L = 4 like the mirror): the load gives
* 45-50 uA at OUT = VMID, the mirror carries 8.7-10 uA; W 50.4 sets the held OC - x so that the chopped
* residual (res_uv) is -32 / -15 / +2 uV at tt / slow_cold / fast_hot (W 47.5: -102 / -49 / -71; W 51:
* -16 / -8 / +23). L = 2 left the fast_hot residual at +93 uV. Saturated up to OUT of about 1.3 V at
* slow_cold (V_dsat 0.30 V at this density); above that OC falls (pair 1's OC-side cascode keeps 0.25 V of
* margin at OUT = 1.43 V, so stage 1 holds its gain)
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1000 l=1 ad={1000*0.29} as={1000*0.29} pd={2*(1000+0.29)} ps={2*(1000+0.29)} nf=1
* nulling resistor a little above 1/gm of XMP (3.5 kohm; w 1: 300 + 317.7 ohm/um): the Miller zero in
* the left half plane; with 3 kohm and the L = 4 driver the phase margin fell 0.2 deg at fast_hot
XRz OUT nz VSS sky130_fd_pr__res_high_po w=1 l=4
* C_m = 40 pF (the ceiling): sets f_u with Gm2/2
XCm nz IN sky130_fd_pr__cap_mim_m3_1 w=140 l=140
.ends outbuf
