* cfia bench: chopped CFIA and outbuf in their loop, 10 pF at OUT
* Figures: gain_held (phase A held, operating points at x = -0.15, +0.15 V), pm_cfia_deg, fu_khz and tdc_db
* (loop gain by Tian's double injection at the break outbuf.OUT -> cfia.OUT, choppers held, DC path
* kept), gain_chop, res_uv, ripple_mv, idd_ua (transients with choppers running, averaged over whole
* 10 us chopper periods after settling from the held operating point), with the phases from chopdrv;
* dead_*_ns and overlap_*_ns: PA/PB dead time and QA/QB overlap at the A -> B and B -> A swaps.
* inj_n1x_uv, inj_n1o_uv, inj_p2x_uv, inj_p2o_uv (the design review, RV-6): the change of res_uv, in uV per
* mV, when 1 mV is added to one post-chopper cascode gate (NMOS pair 1 after CH3, PMOS pair P2 after CH4,
* on the x side or the OC side), choppers running; the gates are the cell's ports CGNX, CGNO, CGPX, CGPO,
* so the injection needs no device name and works on the extracted cell. inj_max_uv is the largest size.
* dron_pct (DR-3): CH2's on-resistance (the phase-A TG from OUT into divider a) over OUT = 0.16 .. 1.46 V,
* max - min, in percent of that divider's 2 R_div; held operating points with OUT set by the loop.

.include cells/outbuf.spice
.include cells/chopdrv.spice

* ---- supply, bias currents, inputs ----
vsup vsupn 0 {vdd}
rsup vsupn vdd 1
* the 5 uA bias currents come from the bias block in the channel: a separate rail keeps them out of idd
vbias vbn 0 {vdd}
ibc vbn ibc 5u
ibo vbn ibo 5u
* HS = vclamp + x and CS = vclamp, each through 100 ohm
vcl ncl 0 {vclamp}
vx nhs ncl dc 0
rhs nhs hs 100
rcs ncl cs 100
* VMID stands in for the vmid block: VDD/2 through 100 ohm
vmd nmd 0 {vdd/2}
rmd nmd vmid 100

* ---- chopper phases from chopdrv, instantiated as in the channel; its PH from a source through 2 kOhm with
* 0.2 ns edges into 10 fF, as chop_ctrl's flip-flop drives it: low at t = 0 (operating point, loop gain:
* phase A held), then toggling every 5 us (one CLK_CHOP period), first rise at 2.5 us: A -> B at 42.5 us,
* B -> A at 47.5 us. chopdrv has its own rail (same voltage) so idd counts cfia and outbuf only.
vdrv vdrvn 0 {vdd}
rdrv vdrvn vdd_d 1
vph nph 0 pulse(0 {vdd} 2.5u 0.2n 0.2n {5u-0.2n} 10u)
rph nph ph 2k
cph ph 0 10f
xdrv ph pa pab pb pbb qa qab qb qbb vdd_d 0 chopdrv
* mid-supply reference for the timing measures
vhv hv 0 {vdd/2}

* ---- device under test ----
xc hs cs ob vmid oc pa pab pb pbb qa qab qb qbb ibc cgnx cgno cbp cgpx cgpo vdd 0 cfia
* post-chopper cascode gates (RV-6): 0 V sources from their bias nets; the injection runs set one to 1 mV
vgnx cgnx ibc dc 0
vgno cgno ibc dc 0
vgpx cgpx cbp dc 0
vgpo cgpo cbp dc 0
xo oc oa ibo vdd 0 outbuf
* loop break for Tian's method: 0 V source from outbuf.OUT (oa) to cfia.OUT (ob), current into ob
vinj ob oa dc 0 ac 0
iinj 0 ob dc 0 ac 0
cl oa 0 10p

.control
set num_threads=1
* ---- held (phase A) operating points ----
alter vx dc = -0.15
op
let vo = v(oa) - v(vmid)
let vi = v(hs) - v(cs)
set om = "$&vo"
set im = "$&vi"
alter vx dc = 0.15
op
let vo = v(oa) - v(vmid)
let vi = v(hs) - v(cs)
set op_ = "$&vo"
set ip_ = "$&vi"
let gh = ($op_ - $om) / ($ip_ - $im)
echo "gain_held = $&gh"
alter vx dc = 0
op

* ---- loop gain, Tian: run 1 voltage injection, run 2 current injection ----
alter vinj acmag = 1
ac dec 20 0.01 100meg
let tv = -v(oa)/v(ob)
set pv = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 0.01 100meg
let ti = i(vinj)/(1 - i(vinj))
let tvv = {$pv}.tv
let tl = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac fu when tdb=0
* loop gain at 10 Hz, dB (sets OC's resting level / stage-1 gain share of the offset)
meas ac t10 find tdb at=10
* loop gain at 0.01 Hz, dB: below the Miller pole, so the DC loop gain (stage-1 gain times outbuf's)
meas ac tdc find tdb at=0.01
meas ac phu find tph at=fu
let pm = 180 + phu
let fuk = fu/1e3
echo "pm_cfia_deg = $&pm"
echo "fu_khz = $&fuk"
echo "tdc_db = $&tdc"
alter iinj acmag = 0

* ---- CH2's on-resistance over OUT's range (DR-3), phase A held: OUT = VMID + 2x from 0.16 to 1.46 V.
* The TG from OUT into divider a carries the divider's current, so R_on / (2 R_div) is the drop across it
* over the voltage at the divider's top: (OUT - dta) / dta, no device name needed ----
alter vx dc = 0
op
let vm0 = v(vmid)
set vm0 = "$&vm0"
set smax = -1
set smin = 1
foreach vout 0.16 0.26 0.36 0.46 0.56 0.66 0.76 0.86 0.96 1.06 1.16 1.26 1.36 1.46
  let xv = ($vout - $vm0)/2
  alter vx dc = $&xv
  op
  let son = (v(ob) - v(xc.dta))/v(xc.dta)
  let isgt = son gt $smax
  let islt = son lt $smin
  if isgt
    set smax = "$&son"
  end
  if islt
    set smin = "$&son"
  end
end
let dron = ($smax - $smin)*100
echo "dron_pct = $&dron"
alter vx dc = 0
op

* ---- choppers running: operating point (phase A), then 5 periods; figures over periods 3..5 ----
save oa vmid hs cs vsup#branch pa pb qa qb hv
alter vx dc = -0.15
tran 5n 50u 0 20n
let d = v(oa) - v(vmid)
let e = v(hs) - v(cs)
meas tran dm avg d from=20u to=50u
meas tran em avg e from=20u to=50u
set dmv = "$&dm"
set emv = "$&em"
alter vx dc = 0.15
tran 5n 50u 0 20n
let d = v(oa) - v(vmid)
let e = v(hs) - v(cs)
meas tran dp avg d from=20u to=50u
meas tran ep avg e from=20u to=50u
set dpv = "$&dp"
set epv = "$&ep"
let gc = ($dpv - $dmv) / ($epv - $emv)
echo "gain_chop = $&gc"
alter vx dc = 0
tran 5n 50u 0 20n
let d = v(oa) - v(vmid)
meas tran d0 avg d from=20u to=50u
meas tran omax max v(oa) from=40u to=50u
meas tran omin min v(oa) from=40u to=50u
meas tran isup avg i(vsup) from=20u to=50u
let res = d0/2*1e6
let rip = (omax - omin)*1e3
let idd = -isup*1e6
echo "res_uv = $&res"
echo "ripple_mv = $&rip"
echo "idd_ua = $&idd"
* dead time (PA/PB) and overlap (QA/QB) between 50 % points at both swaps, cfia as the load
meas tran tpaf when v(pa)=v(hv) fall=1 td=41u
meas tran tpbr when v(pb)=v(hv) rise=1 td=41u
meas tran tpbf when v(pb)=v(hv) fall=1 td=46u
meas tran tpar when v(pa)=v(hv) rise=1 td=46u
meas tran tqbr when v(qb)=v(hv) rise=1 td=41u
meas tran tqaf when v(qa)=v(hv) fall=1 td=41u
meas tran tqar when v(qa)=v(hv) rise=1 td=46u
meas tran tqbf when v(qb)=v(hv) fall=1 td=46u
let dab = (tpbr - tpaf)*1e9
let dba = (tpar - tpbf)*1e9
let oab = (tqaf - tqbr)*1e9
let oba = (tqbf - tqar)*1e9
echo "dead_ab_ns = $&dab"
echo "dead_ba_ns = $&dba"
echo "overlap_ab_ns = $&oab"
echo "overlap_ba_ns = $&oba"
* ---- RV-6: 1 mV on one post-chopper cascode gate at a time, choppers running; uV at the input per mV ----
set r0 = "$&d0"
alter vgnx dc = 1m
tran 5n 50u 0 20n
let d = v(oa) - v(vmid)
meas tran dg avg d from=20u to=50u
let inj = (dg - $r0)/2*1e6/1
echo "inj_n1x_uv = $&inj"
set inj_n1x_uv = "$&inj"
alter vgnx dc = 0
alter vgno dc = 1m
tran 5n 50u 0 20n
let d = v(oa) - v(vmid)
meas tran dg avg d from=20u to=50u
let inj = (dg - $r0)/2*1e6/1
echo "inj_n1o_uv = $&inj"
set inj_n1o_uv = "$&inj"
alter vgno dc = 0
alter vgpx dc = 1m
tran 5n 50u 0 20n
let d = v(oa) - v(vmid)
meas tran dg avg d from=20u to=50u
let inj = (dg - $r0)/2*1e6/1
echo "inj_p2x_uv = $&inj"
set inj_p2x_uv = "$&inj"
alter vgpx dc = 0
alter vgpo dc = 1m
tran 5n 50u 0 20n
let d = v(oa) - v(vmid)
meas tran dg avg d from=20u to=50u
let inj = (dg - $r0)/2*1e6/1
echo "inj_p2o_uv = $&inj"
set inj_p2o_uv = "$&inj"
alter vgpo dc = 0
let injmax = max(abs($inj_n1x_uv), abs($inj_n1o_uv))
let injmax2 = max(abs($inj_p2x_uv), abs($inj_p2o_uv))
if injmax2 gt injmax
  let injmax = injmax2
end
echo "inj_max_uv = $&injmax"
.endc
.end
