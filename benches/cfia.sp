* cfia bench: chopped CFIA and outbuf in their loop, 10 pF at OUT
* Figures: gain_held (phase A held, operating points at x = -0.15, +0.15 V), pm_cfia_deg, fu_khz and tdc_db
* (loop gain by Tian's double injection at the break outbuf.OUT -> cfia.OUT, choppers held, DC path
* kept), gain_chop, res_uv, ripple_mv, idd_ua (transients with choppers running, averaged over whole
* 10 us chopper periods after settling from the held operating point), with the phases from chopdrv;
* dead_*_ns and overlap_*_ns: PA/PB dead time and QA/QB overlap at the A -> B and B -> A swaps.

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

* ---- chopper phases from chopdrv, instantiated as in the channel; CLK_CHOP 200 kHz, 5 ns edges,
* through 50 ohm; EN high through 1 kohm; RST_N low at t = 0 (operating point, loop gain: phase A held),
* released at 1 us through 1 kohm. CLK rises at 2.5 us + k*5 us, each rise swaps the phase: A -> B at
* 42.5 us, B -> A at 47.5 us. chopdrv has its own rail (same voltage) so idd counts cfia and outbuf only.
vdrv vdrvn 0 {vdd}
rdrv vdrvn vdd_d 1
vclk nclk 0 pulse(0 {vdd} 2.5u 5n 5n 2.495u 5u)
rclk nclk clk 50
vrst nrst 0 pwl(0 0 1u 0 1.005u {vdd})
rrst nrst rst_n 1k
ven nen 0 {vdd}
ren nen en 1k
xdrv clk rst_n en pa pab pb pbb qa qab qb qbb vdd_d 0 chopdrv
* mid-supply reference for the timing measures
vhv hv 0 {vdd/2}

* ---- device under test ----
xc hs cs ob vmid oc pa pab pb pbb qa qab qb qbb ibc vdd 0 cfia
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
.endc
.end
