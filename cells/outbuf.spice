* outbuf: Miller output stage of the CFIA loop
* PMOS-input common-source stage (gate = IN = the CFIA's OC): standard PMOS like the CFIA's load mirror
* (std 200/1 at 6.3 uA), at twice its current density, so OC rests 15-36 mV under the mirror diode's level x
* (channel operating points) and the OC-side cascode P2 keeps its margin at fast_hot. Stage 1's gain is now
* far above 10^4 (DC loop gain 123-139 dB), so OC - x no longer sets the offset (ocslope bench).
* NMOS current-source load from IB; C_m with a nulling resistor from OUT to IN.
* f_u = (Gm2/2) / (2 pi C_m): 130-180 kHz with the CFIA's R_d of 13.3 kohm and C_m = 40 pF (the ceiling);
* output pole gm_p / (2 pi C_L) with C_L = 10 pF: about 14 MHz (hand estimate; PM 87-90 deg, cfia bench).
.subckt outbuf IN OUT IB VDD VSS
* IB diode, 5 uA, W/L 1 at L = 2 like its copy XMN
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1
* current-source load, 1:8 of IB (40 uA by ratio, 45-50 uA at OUT = VMID where its V_DS is above the
* diode's); sinks the 10 pF slew and holds OUT down to 0.16 V
XMN OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} nf=1
* CS driver, std PMOS 1000/1 in weak inversion (45-57 uA from the load, V_dsat 0.05-0.07 V): saturated up
* to OUT = 1.46 V at slow_cold, so OC stays near x over OUT's range
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1000 l=1 ad={1000*0.29} as={1000*0.29} pd={2*(1000+0.29)} ps={2*(1000+0.29)} nf=1
* nulling resistor a little above 1/gm of XMP (1.57 kohm against 1.1-1.3 kohm; w 1: 300 + 317.7 ohm/um):
* the Miller zero in the left half plane
XRz OUT nz VSS sky130_fd_pr__res_high_po w=1 l=4
* C_m = 40 pF (the ceiling): sets f_u with Gm2/2
XCm nz IN sky130_fd_pr__cap_mim_m3_1 w=140 l=140
.ends outbuf
