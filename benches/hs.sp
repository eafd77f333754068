hs: headstage op-amp open loop (gain, GBW, noise, CMRR, supply current) and the headstage loop's phase margin
* Part A: hs_opamp alone. INP at V_clamp; INN gets its DC from OUT through a 1 TH servo inductor
*   (and the source VSH that sets OUT = V_clamp + VSH), its AC through 1 F from VIN.
*   1.5 pF at OUT (CFIA input and C_f). IB fed 5 uA by an ideal source, not counted in idd_ua.
* Part B: the closed headstage: hs_opamp + hs_rf, V_clamp through 100 Ohm, IN with 20 pF to a
*   0.5 V bath through 100 Ohm, 1 pF at HS for the CFIA input. Tian's loop-gain probe between
*   hs_opamp's OUT (hso) and the HS net: VTIAN in series, ITIAN into HS; two .ac runs.
*   DC path kept (VTIAN is 0 V DC).
* hs_tailf (the low-pass on the tail's gate PBF) sits beside hs_opamp in both parts, FEN high (filtering);
* NRDY is at 0 V (the power-up input clamp open).
* Part C: the filter alone, its PB end held by a quiet source at part A's PB voltage: its resistance
*   (Re Z at PBF, 10 mHz), its corner (|Z| down 3 dB), and the known answer that its MOS resistor makes
*   4kT Re(Z) in .noise (tailf_noise_ratio, at 1 Hz; the kit's res_xhigh_po would not: the design notes,
*   "The kit's res_xhigh_po makes no thermal noise in .noise").
*   T in kelvin comes from a resistor of value temper + 273.15 carrying 1 A.

* ---- part A: open loop ----
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 1
iiba 0 iba 5u
xa inp_a inn_a out_a iba pba pbfa 0 vdda 0 hs_opamp
xaf pba pbfa vdda vdda 0 hs_tailf
vcm inp_a 0 dc {vclamp} ac 0
vsh out_a fb dc 0
lsv fb inn_a 1e12
cin inn_a acn 1
vin acn 0 dc 0 ac 1
cla out_a 0 1.5p

* ---- part C: the tail filter alone ----
vkd kdd 0 {vdd}
vkpb kpb 0 {vdd-0.6}
xkf kpb kpbf kdd kdd 0 hs_tailf
ikf 0 kpbf dc 0 ac 0
rtk tk 0 r={temper+273.15} noisy=0
itk 0 tk dc 1

* ---- part B: headstage loop (Tian probe: VTIAN, ITIAN; copy these two lines) ----
vsb vddh_s 0 {vdd}
rsb vddh_s vddh 1
iibh 0 ibh 5u
vcl vcls 0 {vclamp}
rcl vcls inp_h 100
xh inp_h in hso ibh pbh pbfh 0 vddh 0 hs_opamp
xhf pbh pbfh vddh vddh 0 hs_tailf
vtian hs hso dc 0 ac 1
itian 0 hs dc 0 ac 0
xrf hs in 0 hs_rf
clh hs 0 1p
cel in eln 20p
rel eln bath 100
vbath bath 0 0.5
* the loop's operating point: a guess for HS and IN (without it, at slow_cold, ngspice settled at HS = 2.7 V,
* a false solution through res_xhigh_po's voltage-dependent body, and the loop gain never crossed 0 dB)
* and the op-amp's own nodes: with the tail degenerated, the solver in HSPICE-compatible mode found the same
* false solution (IN at -0.5 MV, X at VDD) from the HS/IN guess alone; hso, X and TAIL guessed too
.nodeset v(hs)={vclamp} v(in)={vclamp} v(hso)={vclamp} v(xh.x)={vdd-0.8} v(xh.tail)={vclamp+0.5}

.control
set num_threads=1
* noise: input-referred to VIN (at INN) with OUT at V_clamp; 20 points a decade from 0.1 Hz,
* so index 120 is 100 kHz, where the white density is read (well above the 1/f corner).
* fc_hz: the frequency where e_n^2 is twice the white e_n^2, log-interpolated between the last
* point above and the first below (the density falls monotonically up to 100 kHz).
noise v(out_a) vin dec 20 0.1 10Meg
setplot noise1
let en_v = inoise_spectrum[120]
let en_nv = en_v*1e9
let thr = en_v*sqrt(2)
let sub = inoise_spectrum[0,120]
let abv = sub gt thr
let nab = mean(abv)*length(abv)
if nab < 1
  let fc_hz = frequency[0]
else
  let fa = frequency[nab-1]
  let fb = frequency[nab]
  let xa = inoise_spectrum[nab-1]
  let xb = inoise_spectrum[nab]
  let fc_hz = fa*exp(ln(fb/fa)*ln(xa/thr)/ln(xa/xb))
end
set env = "$&en_nv"
set fcv = "$&fc_hz"
save out_a inn_a inp_a hs hso vtian#branch vsa#branch pba pbfa kpbf tk
op
let pbop = v(pba)
set pbv = "$&pbop"
let tkop = v(tk)
set tkv = "$&tkop"
let idd_ua = -i(vsa)*1e6
let vclamp_op = v(inp_a)
let hs_dc = v(hs)
set vclampv = "$&vclamp_op"
set iddv = "$&idd_ua"
print hs_dc v(out_a)
* run 1: differential input at INN; Tian voltage injection
ac dec 20 1m 1G
let adm = v(out_a)/(v(inp_a)-v(inn_a))
let adb = db(adm)
meas ac a0_db find adb at=1m
meas ac gbw_hz when adb=0
let gbw_mhz = gbw_hz/1e6
set a0v = "$&a0_db"
set gbwv = "$&gbw_mhz"
set p1 = $curplot
* run 2: common mode on both inputs; Tian current injection
alter vcm acmag=1
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1m 1G
let acm = v(out_a)
meas ac acm_db find vdb(out_a) at=1m
let cmrr_db = $a0v - acm_db
* Tian: T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(hso)/v(hs) (run 1), Ti = -iL/(iL + 1) (run 2),
* iL = current from hso into HS through the probe = -i(vtian)
let tv = -{$p1}.hso/{$p1}.hs
let il = -i(vtian)
let ti = -il/(il + 1)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180*cph(tl)/pi
meas ac fx_hs when tdb=0
meas ac tph_x find tph at=fx_hs
let pm_hs_deg = 180 + tph_x
let fx_hs_khz = fx_hs/1e3
set cmrrv = "$&cmrr_db"
set pmv = "$&pm_hs_deg"
set fxv = "$&fx_hs_khz"
* gain with OUT at 0.11 V and 0.89 V (input offset source VSH moves the DC point)
alter vcm acmag=0
let vlo = 0.11 - $vclampv
let vhi = 0.89 - $vclampv
set vlov = "$&vlo"
set vhiv = "$&vhi"
alter vsh dc = $vlov
ac dec 10 1m 10
let alo = db(v(out_a)/(v(inp_a)-v(inn_a)))
meas ac a0_lo_db find alo at=1m
set alov = "$&a0_lo_db"
alter vsh dc = $vhiv
ac dec 10 1m 10
let ahi = db(v(out_a)/(v(inp_a)-v(inn_a)))
meas ac a0_hi_db find ahi at=1m
set ahiv = "$&a0_hi_db"
alter vsh dc = 0
* part C: the filter's impedance at PBF with its PB end at part A's PB, then its noise at 1 Hz
alter vkpb dc = $pbv
alter ikf acmag = 1
ac dec 20 10m 100k
let zk = v(kpbf)
let zre = real(zk)
let zmag = abs(zk)
meas ac rk find zre at=10m
let rk_mohm = rk/1e6
let rk3 = rk/sqrt(2)
set rk3v = "$&rk3"
meas ac fck when zmag=$rk3v fall=1
meas ac zre1 find zre at=1
set rkv = "$&rk_mohm"
set fckv = "$&fck"
set zre1v = "$&zre1"
save all
noise v(kpbf) ikf lin 1 1 1
* a one-point noise run makes only its spectrum plot, the current one: one point at 1 Hz, anything else
* gives a failing ratio of 0
let tailf_noise_ratio = 0
if length(frequency) eq 1
  if abs(frequency - 1) lt 1e-6
    let vnk = onoise_spectrum
    let tailf_noise_ratio = vnk/sqrt(4*1.380649e-23*$tkv*$zre1v)
  end
end
set knrv = "$&tailf_noise_ratio"
echo "idd_ua = $iddv"
echo "a0_db = $a0v"
echo "gbw_mhz = $gbwv"
echo "cmrr_db = $cmrrv"
echo "pm_hs_deg = $pmv"
echo "fx_hs_khz = $fxv"
echo "a0_lo_db = $alov"
echo "a0_hi_db = $ahiv"
echo "en_nv = $env"
echo "fc_hz = $fcv"
echo "tailf_r_mohm = $rkv"
echo "tailf_fc_hz = $fckv"
echo "tailf_noise_ratio = $knrv"
echo "tailf_temp_k = $tkv"
.endc
.end
