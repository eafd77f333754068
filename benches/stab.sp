* stab (view: the analog core, PH held low by a bench source): phase margins of the headstage loop (20 pF electrode) and of the instrumentation amplifier's loop
* through outbuf (10 pF), choppers held in phase A, by Tian's injection. The channel's core is broken at
* its two driving points (cells/channel.spice): the headstage op-amp's output HSD against HS, and outbuf's
* output OUTD against OUT. Each probe is a 0 V source in series (the DC path kept) and a current source
* into the loop side; the loop gain is T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(drive)/v(loop) with the
* voltage injected, Ti = -iL/(iL + 1) with the current injected, iL the current from the driving point
* into the loop through the probe. Sources as in the rig (benches/rig.spice, rig_core), PH held low
* through 2 kOhm (phase A); no logic acts in a small-signal analysis.
.include cells/channel.spice
.param vpo=0
vsup sup 0 {vdd}
rsup sup vdd 1
vcl  vcl 0 {vclamp}
rcl  vcl vclamp 100
rcls vcl vclamps 100
vbath bath0 0 0.5
rbath bath0 bath 100
cel  in bath 20p
vrst rst0 0 {vdd}
rrst rst0 rstn 1k
vph  ph0 0 0
rph  ph0 ph 2k
cph  ph 0 10f
cout out 0 10p
xch  in vclamp vclamps ph rstn out vmid vdd 0 hsd hs outd core_loops
* Tian probes
vths hs hsd dc 0 ac 1
iths 0 hs dc 0 ac 0
vtob out outd dc 0 ac 0
itob 0 out dc 0 ac 0
.control
set num_threads=1
* headstage loop: voltage, then current injection
ac dec 20 10 100meg
set p1 = $curplot
alter vths acmag=0
alter iths acmag=1
ac dec 20 10 100meg
let tv = -{$p1}.v(hsd)/{$p1}.v(hs)
let il = -i(vths)
let ti = -il/(il + 1)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = abs(tl)
let tph = 180*cph(tl)/pi
meas ac fc_hs when tmag=1 fall=1
meas ac ph_hs find tph at=fc_hs
let pm_hs_deg = 180 + ph_hs
let fc_hs_khz = fc_hs/1e3
echo "pm_hs_deg = $&pm_hs_deg"
echo "fc_hs_khz = $&fc_hs_khz"
* instrumentation amplifier's loop: voltage, then current injection
alter iths acmag=0
alter vtob acmag=1
ac dec 20 10 100meg
set p3 = $curplot
alter vtob acmag=0
alter itob acmag=1
ac dec 20 10 100meg
let tv2 = -{$p3}.v(outd)/{$p3}.v(out)
let il2 = -i(vtob)
let ti2 = -il2/(il2 + 1)
let tl2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tmag2 = abs(tl2)
let tph2 = 180*cph(tl2)/pi
meas ac fu_cfia when tmag2=1 fall=1
meas ac ph_cfia find tph2 at=fu_cfia
let pm_cfia_deg = 180 + ph_cfia
let fu_cfia_khz = fu_cfia/1e3
echo "pm_cfia_deg = $&pm_cfia_deg"
echo "fu_cfia_khz = $&fu_cfia_khz"
.endc
.end
