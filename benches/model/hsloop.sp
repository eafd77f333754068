* model bench, headstage: hs_opamp in its loop with hs_rf, hs_tailf (filtering), the 20 pF electrode to a
* 0.5 V bath through 100 Ohm and 1 pF at HS for the CFIA's input, V_clamp through 100 Ohm, IB 5 uA (as the
* hs bench, part B). An .ac of HS over a 1 A current drawn out of IN gives the closed loop's transimpedance;
* the operating point gives the headstage offset (IN - V_clamp). Part A of the hs bench (the op-amp open,
* its DC from OUT through a 1 TH servo inductor) gives A0.
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 1
iiba 0 iba 5u
xa inp_a inn_a out_a iba pba pbfa 0 vdda 0 hs_opamp
xaf pba pbfa vdda vdda 0 hs_tailf
vcm inp_a 0 dc {vclamp} ac 0
lsv out_a inn_a 1e12
cin inn_a acn 1
vin acn 0 dc 0 ac 1
cla out_a 0 1.5p
vsb vddh_s 0 {vdd}
rsb vddh_s vddh 1
iibh 0 ibh 5u
vcl vcls 0 {vclamp}
rcl vcls inp_h 100
xh inp_h in hs ibh pbh pbfh 0 vddh 0 hs_opamp
xhf pbh pbfh vddh vddh 0 hs_tailf
xrf hs in 0 hs_rf
clh hs 0 1p
cel in eln 20p
rel eln bath 100
vbath bath 0 0.5
iin in 0 dc 0 ac 1
* the loop's operating point guess, as the hs bench gives it (it avoids a false solution through
* res_xhigh_po's voltage-dependent body)
.nodeset v(hs)={vclamp} v(in)={vclamp} v(xh.x)={vdd-0.8} v(xh.tail)={vclamp+0.5}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vos = v(in) - v(inp_h)
echo "hs_vos_v = $&vos"
ac dec 20 10 10meg
let a0 = abs(v(out_a))
let a00 = a0[0]
echo "hs_a0 = $&a00"
let zr = real(v(hs) - v(inp_h))
let zi = imag(v(hs) - v(inp_h))
wrdata hs_ac.txt zr zi
.endc
.end
