* noise (view: the analog core, PH held by a bench source): input-referred current noise, 1 Hz to 10 kHz, 20 pF electrode (a .noise estimate)
* Choppers held: phase A (PH low) and phase B (PH high), each held by the rig's PH source. No logic acts in a
* small-signal analysis, so the core is the channel here ("Phase generation and simulation views" in the
* architecture). RST_N is high from the start: the bias block's ready signal and the tail filter are in
* their running state at the operating point.
* .noise computes its own operating point from scratch, whatever op ran before. Without the logic's cells
* the core's operating point converges by Newton's method at every corner, and the deck prints the
* transfer from IN to OUT - VMID that each .noise ran with (onoise over inoise at 10 Hz,
* tz_noise_a_mohm, tz_noise_b_mohm): a project row bounds it to the transimpedance's band, so a .noise
* on a wrong operating point fails that row instead of giving a figure.
* The deck writes the per-device spectra; measure/chopped_noise.py integrates them and prints irn_raw_pa
* (as ngspice gives it), irn_pa (the 1/f part of every device between the choppers' modulators and
* demodulators replaced by its chopped residual, 0.85*K/f_chop, white) and irn_cell_pa (with the cell).
.include cells/channel.spice
.include benches/rig.spice
.param vpo=0 chop=0 rst0=1 phb=0 cellon=0 rfn=12.5meg gnz=1
vsup sup 0 {vdd}
rsup sup vdd 1
vcl  vcl 0 {vclamp}
xr   in out vmid vcl bath vdd rig_core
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
let pa_high = v(xr.xch.xloops.pa) gt 0.5*v(vdd)
let pb_low = v(xr.xch.xloops.pb) lt 0.5*v(vdd)
let phase_a = pa_high*pb_low
echo "noise_phase_a = $&phase_a"
noise v(out,vmid) iin dec 20 1 10k 1
setplot noise5
* the transfer this .noise ran with: onoise over inoise at 10 Hz (point 20 of 20 a decade from 1 Hz)
let tzn = onoise_spectrum[20]/inoise_spectrum[20]/1e6
echo "tz_noise_a_mohm = $&tzn"
write noise_a.raw all
setplot const
* the channel, phase B
alterparam phb = 1
reset
op
let pb_high = v(xr.xch.xloops.pb) gt 0.5*v(vdd)
let pa_low = v(xr.xch.xloops.pa) lt 0.5*v(vdd)
let phase_b = pb_high*pa_low
echo "noise_phase_b = $&phase_b"
noise v(out,vmid) iin dec 20 1 10k 1
setplot noise7
let tzn = onoise_spectrum[20]/inoise_spectrum[20]/1e6
echo "tz_noise_b_mohm = $&tzn"
write noise_b.raw all
setplot const
* the channel with the model cell, phase A
alterparam phb = 0
alterparam cellon = 1
reset
noise v(out,vmid) iin dec 20 1 10k 1
setplot noise9
write noise_cell.raw all
.endc
.end
