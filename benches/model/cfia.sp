* model bench, instrumentation amplifier: cfia and outbuf in their loop, 10 pF at OUT, the phases from
* chopdrv, sources as the cfia bench (HS = V_clamp + x and CS = V_clamp through 100 Ohm each, VMID VDD/2
* through 100 Ohm, IB 5 uA each). chopdrv's PH comes from a source through 2 kOhm with 0.2 ns edges into
* 10 fF, as the analog core's bench rig drives it (a flip-flop's output over its wire; the architecture,
* "Phase generation and simulation views"): vphb at 0 V holds phase A (PH low), at VDD phase B (PH high);
* for the chopped runs vph is altered to toggle PH every 5 us from 1 us on (A -> B at 1, 11, 21 us; B -> A at
* 6, 16 us). V_clamp is the corner's unless a run alters vcl. The runs change sources with alter only: an
* alterparam would need a reset, which reads the netlist again (about 3 s each).
*   held phase A, then held phase B: .dc sweeps of x over -0.3 .. 0.3 V in 13 points for the held gains and
*     the transfer's curvature; an .ac of OUT - VMID over x in phase A for the closed loop's -3 dB. Each point
*     of a sweep takes ngspice's gmin stepping here (about 1.2 s at tt under signoff's settings; the direct
*     Newton step from the point before fails even 1 mV away), so the points are few: 13 in place of 25 moved
*     the held gain by 5e-6 and a2 by 0.6 % (a2 sets the model's SFDR at tt: about 0.05 dB), and a3 by 31 %
*     (-5.2e-4 against -7.6e-4 /V^2 at tt): the transfer is not a cubic (the fit leaves 15 uV over +-0.3 V and
*     a quintic fit has larger terms of its own), so a3 is a property of the fit's points, and it moves the
*     model's figures by nothing that they show (the third harmonic of the SFDR's sine near -106 dBc).
*   choppers running, x = -0.15 and +0.15 V, at V_clamp 0.42 V and at 0.58 V (the ends of its range: the
*     chopped gain follows V_clamp, the design review's RL-6): cfia_g_lo and cfia_g_hi. Each run starts from
*     its operating point in phase A, settles for one whole period (1-11 us) and is read over the next
*     (11-21 us). One period of settling is enough: the loop's time constant is about 1 us (f_u near
*     150 kHz) and what it settles from is the held gain's 1.9 mV at x = 0.15 V; at tt the gain read over the
*     first chopped period (1-11 us) was 1.999924 and over each of the next five 1.999981 (V_clamp 0.5 V,
*     scratch run to 61 us).
*     Steps of up to 50 ns: the averages over the read window equal those with steps of up to 20 ns within
*     1e-7 V at tt and slow_cold (scratch runs), the swaps being resolved by the step control either way.
*   choppers running, x = 0, the corner's V_clamp: the residual offset over 6-16 us, and the waveform of
*     OUT - VMID from 5 us with steps of at most 5 ns, from which the model bench fits the swap's step and
*     dip over 2 us after the swaps at 6 us (B -> A) and 11 us (A -> B). Half a period of settling is enough
*     here: there is no input step to settle from, only the held phase's offset; at tt and slow_cold (scratch
*     runs of this part to 21 us) the swaps at 6 and 11 us gave the same step and dip as those at 11 and 16 us
*     within 0.2 %, and the offset over 6-16 us that over 11-21 us within 0.1 uV. Steps of at most 5 ns
*     against 2 ns: the dip within 1.1 % (-5.70 against -5.77 mV at slow_cold, its tau 6.5 ns), the step
*     within 0.2 % (63.4 against 63.3 uV at tt), the offset within 0.15 uV, at 0.6 of the time; the dip and
*     the step move a reading over whole periods by a few uV, the same at every level.
* pa_duty_*: PA's share of each read window (0.5 for an unbroken phase sequence), read by the model bench.
vsup vsupn 0 {vdd}
rsup vsupn vdd 1
vbias vbn 0 {vdd}
ibc vbn ibc 5u
ibo vbn ibo 5u
vcl ncl 0 {vclamp}
vx nhs ncl dc 0 ac 1
rhs nhs hs 100
rcs ncl cs 100
vmd nmd 0 {vdd/2}
rmd nmd vmid 100
* chopdrv on its own rail, as in the cfia bench; PH as the analog core's bench drives it
vdrv vdrvn 0 {vdd}
rdrv vdrvn vdd_d 1
vph ph1 0 pulse(0 0 1u 0.2n 0.2n {5u-0.2n} 10u)
vphb ph0 ph1 0
rph ph0 ph 2k
cph ph 0 10f
xdrv ph pa pab pb pbb qa qab qb qbb vdd_d 0 chopdrv
xc hs cs ob vmid oc pa pab pb pbb qa qab qb qbb ibc ibc ibc cbp cbp cbp vdd 0 cfia
xo oc ob ibo vdd 0 outbuf
cl ob 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ---- held phase A
op
let pa0 = v(pa)
echo "pa_in_a = $&pa0"
let vc0 = v(ncl)
set vcorner = "$&vc0"
let vd0 = v(vdrvn)
set vddv = "$&vd0"
dc vx -0.3 0.3 0.05
let y = v(ob) - v(vmid)
let xi = v(hs) - v(cs)
wrdata dc_a.txt xi y
ac dec 20 100 10meg
let hr = real((v(ob) - v(vmid))/(v(hs) - v(cs)))
let hi = imag((v(ob) - v(vmid))/(v(hs) - v(cs)))
wrdata ac_a.txt hr hi
* ---- held phase B
alter vphb dc = $vddv
op
let pb0 = v(pb)
echo "pb_in_b = $&pb0"
dc vx -0.3 0.3 0.05
let y = v(ob) - v(vmid)
let xi = v(hs) - v(cs)
wrdata dc_b.txt xi y
* ---- choppers running: the chopped gain at both ends of V_clamp's range (0.42 V, then 0.58 V)
alter vphb dc = 0
alter @vph[pulse] = [ 0 $vddv 1u 0.2n 0.2n 4.9998u 10u ]
save ob vmid hs cs pa vdd_d
echo "cfia_vcl_lo = 0.42"
echo "cfia_vcl_hi = 0.58"
alter vcl dc = 0.42
alter vx dc = -0.15
tran 50n 21u
let d = v(ob) - v(vmid)
let e = v(hs) - v(cs)
let pah = v(pa) gt 0.5*v(vdd_d)
meas tran dm avg d from=11u to=21u
meas tran em avg e from=11u to=21u
meas tran pam avg pah from=11u to=21u
set dmv = "$&dm"
set emv = "$&em"
echo "pa_duty_mlo = $&pam"
alter vx dc = 0.15
tran 50n 21u
let d = v(ob) - v(vmid)
let e = v(hs) - v(cs)
let pah = v(pa) gt 0.5*v(vdd_d)
meas tran dp avg d from=11u to=21u
meas tran ep avg e from=11u to=21u
meas tran pap avg pah from=11u to=21u
echo "pa_duty_plo = $&pap"
let gc = (dp - ($dmv)) / (ep - ($emv))
echo "cfia_g_lo = $&gc"
alter vcl dc = 0.58
alter vx dc = -0.15
tran 50n 21u
let d = v(ob) - v(vmid)
let e = v(hs) - v(cs)
let pah = v(pa) gt 0.5*v(vdd_d)
meas tran dm avg d from=11u to=21u
meas tran em avg e from=11u to=21u
meas tran pam avg pah from=11u to=21u
set dmv = "$&dm"
set emv = "$&em"
echo "pa_duty_mhi = $&pam"
alter vx dc = 0.15
tran 50n 21u
let d = v(ob) - v(vmid)
let e = v(hs) - v(cs)
let pah = v(pa) gt 0.5*v(vdd_d)
meas tran dp avg d from=11u to=21u
meas tran ep avg e from=11u to=21u
meas tran pap avg pah from=11u to=21u
echo "pa_duty_phi = $&pap"
let gc = (dp - ($dmv)) / (ep - ($emv))
echo "cfia_g_hi = $&gc"
* ---- choppers running, x = 0, the corner's V_clamp (read at the first operating point): the residual
* offset and the swaps' waveform (tens of uV and a few ns: steps of at most 5 ns)
alter vcl dc = $vcorner
alter vx dc = 0
tran 1n 16u 5u 5n
let d = v(ob) - v(vmid)
let pah = v(pa) gt 0.5*v(vdd_d)
meas tran d0 avg d from=6u to=16u
meas tran paz avg pah from=6u to=16u
echo "cfia_vos_v = $&d0"
echo "pa_duty_0 = $&paz"
let pav = v(pa)
wrdata chop0.txt d pav
.endc
.end
