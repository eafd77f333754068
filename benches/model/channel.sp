* model bench, channel: the analog core on transistors reads the model cell at two clamp levels; the
* transimpedance that the model's is compared with (row model_agreement). No parameter of the model comes
* from it.
* The analog core with PH from the bench's source (rig_core: through 2 kOhm, 0.2 ns edges, toggling every
* 5 us from 5 us on), as the architecture's "Phase generation and simulation views" has the model bench's
* runs: chopping starts at once from the operating point, with no synchronisers' 17 us before it.
* Model cell: 4 MOhm pipette, 150 pF membrane || 15 MOhm, to the bath at 0.5 V. At V_clamp 0.42 V and then
* 0.58 V the core starts from an operating point (membrane settled, phase A held, RST_N high from the
* start so that no release of the tail filter's bypass moves the headstage), chops from 5 us, settles for
* one whole PH period (5-15 us) and is read over the next (15-25 us).
* Why so short: the membrane does not move (V_clamp is constant in each run and the operating point has
* settled it), and what settles is the CFIA's loop (f_u near 150 kHz, tau about 1 us), from the held
* phase's gain to the chopped gain, within the first period. Read period by period at tt (scratch run of
* this deck to 65 us), tz_mohm was 25.00189 over the first period, 25.00176 over the second and 25.00170 over
* each of the next four: a window of one period after one is within 3e-6 of one read later and longer,
* where the row that it serves allows 1 %.
* I_M is measured in the pipette (vim, outward positive); its change, 0.16 V / 19 MOhm = 8.42 nA, is the
* known answer, printed as dim_na and checked by the model bench.
* tz_mohm = the change of (OUT - VMID) over the change of I_M. read_lo_v, read_hi_v: the readings at each
* level, which carry the CFIA's gain at that V_clamp (the transimpedance does not, to first order: I_M is
* opposite at the two levels). pa_duty_lo, pa_duty_hi: PA's share of the read window (0.5 for an unbroken
* phase sequence), read by the model bench. The second level is set with alter, which needs no reset (a
* reset reads the netlist again).
.include cells/channel.spice
.include benches/rig.spice
.param vpo=0 rst0=1 chop=1 phb=0
vsup sup 0 {vdd}
rsup sup vdd 1
vcl  vcl 0 0.42
xr   in out vmid vcl bath vdd rig_core
vim  in pip 0
rpip pip cell 4meg
cmem cell bath 150p
rmem cell bath 15meg
.control
set num_threads=1
save v(out) v(vmid) i(vim) v(xr.xch.xloops.pa) v(vdd)
tran 50n 25u
let rd = v(out) - v(vmid)
let pah = v(xr.xch.xloops.pa) gt 0.5*v(vdd)
meas tran read_lo avg rd from=15u to=25u
meas tran im_lo avg i(vim) from=15u to=25u
meas tran pa_lo avg pah from=15u to=25u
set rlo = "$&read_lo"
set ilo = "$&im_lo"
echo "read_lo_v = $&read_lo"
echo "pa_duty_lo = $&pa_lo"
alter vcl dc = 0.58
tran 50n 25u
let rd = v(out) - v(vmid)
let pah = v(xr.xch.xloops.pa) gt 0.5*v(vdd)
meas tran read_hi avg rd from=15u to=25u
meas tran im_hi avg i(vim) from=15u to=25u
meas tran pa_hi avg pah from=15u to=25u
echo "read_hi_v = $&read_hi"
echo "pa_duty_hi = $&pa_hi"
let dim = im_hi - ($ilo)
let tz = (read_hi - ($rlo))/dim
let tz_mohm = tz/1e6
let dim_na = dim*1e9
echo "tz_mohm = $&tz_mohm"
echo "dim_na = $&dim_na"
.endc
.end
