* overload (view: the analog core, PH held in phase A): the reading after the headstage has saturated with a current still flowing afterwards, sign {isign}
* Two cases in one run of the deck, each from its own operating point. {isign} = +1 is the outward sign
* (I_M leaves IN into the electrode, OUT goes to VDD while the headstage is saturated), -1 the inward one
* (everything mirrored, OUT goes to VSS). The choppers are held in phase A: what is judged here is the DC
* state that the CFIA, outbuf and vmid reach once the headstage has left saturation, and in either phase the
* same kind of CH2 switch sits off between the OUT side and the VMID side; the chopped runs of the same
* cases are recorded in the design notes ("The channel stuck after a saturating outward current").
*   1. The model cell's clamp step with a membrane current: 4 MOhm pipette, 150 pF membrane || 15 MOhm to the
*      bath at 0.5 V, and 10 nA*{isign} across the membrane (outward for +1). Both V_clamp paths step from
*      0.5 - 0.08*{isign} V to 0.5 + 0.08*{isign} V with a 100 ns edge at 20 us: the membrane's charging
*      current (about 44 nA, decaying with 474 us) saturates the headstage for some hundreds of us; the
*      pipette current then falls towards 12.1 nA. Read over two windows, 0.90-0.92 ms and 1.38-1.40 ms
*      after the step, when the headstage has left saturation at every corner; the known current is the
*      pipette current (vim, outward positive) over the same window.
*   2. An input overload: 10 nA*{isign} drawn from IN, 100 nA*{isign} for 20 us (20-40 us, 100 ns edges),
*      then 10 nA*{isign} again; read over 150-170 us (110-130 us after the overload). The known current is
*      the source's 10 nA.
* The reading is (OUT - VMID)/(2 R_f), with R_f the value of an hs_rf cell at this corner and temperature
* (xrfc, 0.1 V across it), so that the res corner's spread of R_f is not counted as an error.
* Figures, each the worse of its windows (signed):
*   step_err_pct  reading - known current, in % of full scale (20 nA)
*   step_vmid_pct VMID against VDD/2 (at the channel's VDD pin), in %
*   ovl_err_pct, ovl_vmid_pct  the same for case 2
*   step_hs_v     HS at the first read window (shows that the headstage has left saturation)
.include cells/channel.spice
.include benches/rig.spice
.param vpo=0 chop=0 phb=0 rst0=0
* cs = 1 is case 1, cs = 2 case 2 (alterparam): clamp levels, membrane current, pipette, input current
.param cs=1 sg={isign}
.param vc0={cs==1 ? 0.5-0.08*sg : 0.5} vc1={cs==1 ? 0.5+0.08*sg : 0.5} im={cs==1 ? 10n*sg : 0}
.param rp={cs==1 ? 4meg : 1e15} ii={cs==1 ? 0 : 10n*sg} ib={cs==1 ? 0 : 100n*sg}
vsup sup 0 {vdd}
rsup sup vdd 1
* R_f at this corner: 0.1 V across a second hs_rf
vrfc rfa 0 0.1
xrfc rfa 0 0 hs_rf
vcl  vcl 0 pwl(0 {vc0} 20u {vc0} 20.1u {vc1})
xr   in out vmid vcl bath vdd rig_core
* the model cell (case 1; its pipette opened in case 2)
vim  in pip 0
rpip pip cell {rp}
cmem cell bath 150p
rmem cell bath 15meg
imem cell bath {im}
* the input current (case 2), drawn out of IN: outward for isign = +1
vii  in iinn 0
iin  iinn 0 pwl(0 {ii} 20u {ii} 20.1u {ib} 40u {ib} 40.1u {ii})
.control
set num_threads=1
save v(out) v(vmid) v(vdd) v(xr.xch.hs) i(vim) i(vrfc) i(vii)
op
let rf = 0.1/abs(i(vrfc))
let rf_mohm = rf/1e6
echo "rf_mohm = $&rf_mohm"
set rfv = "$&rf"
* ---- case 1: the clamp step with a membrane current
tran 0.5u 1.42m
let err = v(out) - v(vmid) - 2*$rfv*i(vim)
let vme = 100*(v(vmid)/(v(vdd)/2) - 1)
meas tran e1 avg err from=0.92m to=0.94m
meas tran e2 avg err from=1.40m to=1.42m
meas tran m1 avg vme from=0.92m to=0.94m
meas tran m2 avg vme from=1.40m to=1.42m
meas tran hs1 avg v(xr.xch.hs) from=0.92m to=0.94m
meas tran ip1 avg i(vim) from=0.92m to=0.94m
meas tran ip2 avg i(vim) from=1.40m to=1.42m
let ip1_na = ip1*1e9
let ip2_na = ip2*1e9
echo "note: pipette current $&ip1_na nA and $&ip2_na nA in the two windows"
let e1p = 100*e1/(2*$rfv)/20e-9
let e2p = 100*e2/(2*$rfv)/20e-9
let step_err_pct = e1p
if abs(e2p) gt abs(e1p)
  let step_err_pct = e2p
end
let step_vmid_pct = m1
if abs(m2) gt abs(m1)
  let step_vmid_pct = m2
end
let step_hs_v = hs1
echo "step_hs_v = $&step_hs_v"
echo "step_err_pct = $&step_err_pct"
echo "step_vmid_pct = $&step_vmid_pct"
* ---- case 2: the input overload, no cell, V_clamp at 0.5 V
alterparam cs=2
reset
tran 0.5u 170u
let err = v(out) - v(vmid) - 2*$rfv*i(vii)
let vme = 100*(v(vmid)/(v(vdd)/2) - 1)
meas tran e3 avg err from=150u to=170u
meas tran m3 avg vme from=150u to=170u
let ovl_err_pct = 100*e3/(2*$rfv)/20e-9
echo "ovl_err_pct = $&ovl_err_pct"
let ovl_vmid_pct = m3
echo "ovl_vmid_pct = $&ovl_vmid_pct"
.endc
.end
