* powerup_in (view: the whole channel, chop_ctrl as its hd cells, CLK_CHOP held): the datasheet's power-up sequence with 10 nA*{isign} drawn from IN throughout
* The sequence of the power-up bench's first run (benches/powerup.sp): a 10 us supply ramp, RST_N held low
* until 10 us after the supply is final (released at 20 us), with the same sources, and a current of
* 10 nA*{isign} drawn out of IN from the start (outward for isign = +1, inward for -1). CLK_CHOP is held
* low, so PH stays low (phase A) as it does while RST_N is low; what is judged is the DC state that the
* loops reach once the supply, the bias and the ready timer are up (the chopped run of the same case is
* recorded in the design notes, "The channel stuck after a saturating outward current"). Read over 320-340
* us after RST_N's release, when VALID would rise with the clock running (326 us).
*   pu_err_pct   reading (OUT - VMID)/(2 R_f) against the known 10 nA*{isign}, in % of full scale (20 nA);
*                R_f is an hs_rf cell's value at this corner and temperature (xrfc, 0.1 V across it)
*   pu_vmid_pct  VMID against VDD/2 (at the channel's VDD pin) over the same window, in %
*   pu_hs_v      HS over the window (the headstage holds IN, HS = V_clamp + R_f*I_M)
.include cells/channel.spice
.param sg={isign}
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1
vrfc rfa 0 0.1
xrfc rfa 0 0 hs_rf
vcl  vcl 0 {vclamp}
rcl  vcl vclamp 100
rcls vcl vclamps 100
vbath bath0 0 0.5
rbath bath0 bath 100
cel  in bath 20p
vii  in iinn 0
iin  iinn 0 {10n*sg}
vclk clk0 0 0
rclk clk0 clk 50
vrst rst0 0 pwl(0 0 20u 0 20.01u {vdd})
rrst rst0 rstn 1k
ven  en0 0 {vdd}
ren  en0 chopen 1k
cout out 0 10p
vtst tst0 0 0
rtst tst0 test 1k
rtstb tst0 testb 1k
cval valid 0 1p
xch  in vclamp vclamps clk rstn chopen test testb out valid vmid vdd 0 channel
.control
set num_threads=1
save v(out) v(vmid) v(vdd) v(xch.xcore.hs) i(vrfc) i(vii)
op
let rf = 0.1/abs(i(vrfc))
set rfv = "$&rf"
tran 0.1u 360u 0 2u
let err = v(out) - v(vmid) - 2*$rfv*i(vii)
let vme = 100*(v(vmid)/(v(vdd)/2) - 1)
meas tran e1 avg err from=340u to=360u
meas tran m1 avg vme from=340u to=360u
meas tran hs1 avg v(xch.xcore.hs) from=340u to=360u
let pu_err_pct = 100*e1/(2*$rfv)/20e-9
echo "pu_err_pct = $&pu_err_pct"
let pu_vmid_pct = m1
echo "pu_vmid_pct = $&pu_vmid_pct"
let pu_hs_v = hs1
echo "pu_hs_v = $&pu_hs_v"
.endc
.end
