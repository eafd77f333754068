* noise: input-referred current noise of the channel, 1 Hz to 10 kHz, 20 pF electrode (a .noise estimate)
* Choppers held: phase A (CHOP_EN low) and phase B (CHOP_EN high, CLK_CHOP still, the divider set to B).
* The deck writes the per-device spectra; measure/chopped_noise.py integrates them and prints irn_raw_pa
* (as ngspice gives it), irn_pa (the 1/f part of every device between the choppers' modulators and
* demodulators replaced by its chopped residual, 0.85*K/f_chop, white) and irn_cell_pa (with the cell).
.include cells/channel.spice
.include benches/rig.spice
.param vpo=0 duty=0.5 chop=0 rst0=1 phb=0 cellon=0 rfn=12.5meg gnz=1
vsup sup 0 {vdd}
rsup sup vdd 1
vcl  vcl 0 {vclamp}
xr   in out vmid vcl bath vdd rig
* the input: I_M, drawn out of IN (outward positive)
iin  in 0 dc 0 ac 1
* R_f's thermal noise, which ngspice drops from the body of the kit's res_xhigh_po (its resistance is an
* expression of the voltage across it): a plain resistor of R_f's value (measured below) whose noise
* current a unity current-controlled source puts on IN, where R_f's own noise current acts.
rnz  nz 0 {rfn}
vnz  nz 0 0
fnz  in 0 vnz {gnz}
* R_f alone, to measure its resistance and to show that, restored so, it makes 4kT/R in .noise
xrfm rfa 0 0 hs_rf
irfm 0 rfa dc 8n ac 1
rnzm nzm 0 {rfn}
vnzm nzm 0 0
fnzm rfa 0 vnzm {gnz}
* the model cell, for irn_cell_pa only: 4 MOhm pipette, 150 pF membrane || 15 MOhm, to the bath
rpip in pip {cellon*4meg + (1-cellon)*1e15}
cmem pip bath 150p
rmem pip bath 15meg
* phase B: CHOP_EN high, CLK_CHOP low, and the divider's state node (chopdrv's QS) pulled to VDD through
* 10 Ohm, which overrides its latch (a .nodeset did not hold: the operating point needs gmin stepping,
* which drops it); with phb = 0 the pull is 1 TOhm, open.
vqsb qsb0 0 {vdd}
rqsb qsb0 xr.xch.xcore.xdrv.qs {10 + (1-phb)*1e12}
* chop_ctrl's registers have no defined state in an operating point with RST_N high (no clock edge has
* reached them), so the phase is set on chopdrv's inputs from chop_ctrl, each through 10 Ohm, which
* overrides the cell driving it: EN (DEN) low holds phase A, EN and RST_N (DRST_N) high let QS's pull set B.
vden den0 0 {phb*vdd}
rden den0 xr.xch.xcore.den 10
vdrs drs0 0 {vdd}
rdrs drs0 xr.xch.xcore.drst_n 10
.control
set num_threads=1
set filetype=ascii
* each noise run makes two plots, the spectra (noise1, 3, 5, 7, 9) and their integrals
op
let rf_ohm = v(rfa)/8e-9
let rf_mohm = rf_ohm/1e6
echo "rf_meas_mohm = $&rf_mohm"
alterparam rfn = $&rf_ohm
reset
* known answer: R_f with its noise restored, into the 8 nA source (generator on), and the kit's alone
noise v(rfa) irfm dec 1 100 1k 1
setplot noise1
write rfchk.raw all
setplot const
alterparam gnz = 0
reset
noise v(rfa) irfm dec 1 100 1k 1
setplot noise3
write rfkit.raw all
setplot const
alterparam gnz = 1
reset
* the channel, phase A
op
let pa_high = v(xr.xch.xcore.pa) gt 0.5*v(vdd)
let pb_low = v(xr.xch.xcore.pb) lt 0.5*v(vdd)
let phase_a = pa_high*pb_low
echo "noise_phase_a = $&phase_a"
noise v(out,vmid) iin dec 20 1 10k 1
setplot noise5
write noise_a.raw all
setplot const
* the channel, phase B
alterparam chop = 1
alterparam phb = 1
reset
op
let pb_high = v(xr.xch.xcore.pb) gt 0.5*v(vdd)
let pa_low = v(xr.xch.xcore.pa) lt 0.5*v(vdd)
let phase_b = pb_high*pa_low
echo "noise_phase_b = $&phase_b"
noise v(out,vmid) iin dec 20 1 10k 1
setplot noise7
write noise_b.raw all
setplot const
* the channel with the model cell, phase A
alterparam chop = 0
alterparam phb = 0
alterparam cellon = 1
reset
noise v(out,vmid) iin dec 20 1 10k 1
setplot noise9
write noise_cell.raw all
.endc
.end
