KNIT loop bench: CSA loop gain at rest (Tian's method), open-loop gain, saturation margins
* knit_frontend (knit_core, knit_disc as OUT's load, knit_trimdac, knit_bias fed by the bench's
* IREF) on the 10 pF strip with its neighbours. The loop is broken in the IN-INA joint, the only
* place where both Cf and M1 are inside the loop: VT (0 V, the voltage probe, + on INA) in series
* and IT (the current probe) into INA.
*   run 1: VT ac 1, IT ac 0: Tv = -v(in)/v(ina)
*   run 2: VT ac 0, IT ac 1: Ti = (1 - i_l)/i_l, i_l = 1 - i(vt) the current into INA's side
*   loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection, as Tian's method).
* The deck writes both runs and the margins; `python3 -m knit.post loop` (knit/loop.py) prints
* pm_deg = 180 + phase(T) where |T| falls through 1, ugf_mhz that frequency, gain_db =
* |v(out)/v(ina)| of run 1 at 10 Hz (the core amplifier's open-loop gain at its rest point) and
* margin_min_mv, the least of the eight margins.
* Saturation margins (DR-1) Vds - Vdsat of the fold source XMPF, PMOS cascode XMPC, NMOS cascode
* XMNC and NMOS load XMNL, from the devices' own vds and vdss: at rest (operating point) and at
* the lowest OUT of a 50 fC charge (transient; the charge enters the strip's middle at 200 ns).
.include $ROOT/benches/strip.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/stdcells.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice
.include $ROOT/benches/trim_tt.spice
XSA vdda 0 knit_supply v={vdd}
XS in mid 0 knit_strip
XQ mid 0 knit_charge q=50f t0=200n
XI iref 0 knit_iref
XC d0 d1 d2 d3 d4 d5 vdda 0 knit_code code={trim_tt}
XFE in ina iref d0 d1 d2 d3 d4 d5 out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload
VT ina in dc 0 ac 0
IT 0 ina dc 0 ac 0
.control
* --- margins at rest
op
let mfold = (abs(@n.xfe.xcore.x1.xmpf.nsg13_lv_pmos[vds]) - abs(@n.xfe.xcore.x1.xmpf.nsg13_lv_pmos[vdss]))*1e3
let mpcas = (abs(@n.xfe.xcore.x1.xmpc.nsg13_lv_pmos[vds]) - abs(@n.xfe.xcore.x1.xmpc.nsg13_lv_pmos[vdss]))*1e3
let mncas = (abs(@n.xfe.xcore.x1.xmnc.nsg13_lv_nmos[vds]) - abs(@n.xfe.xcore.x1.xmnc.nsg13_lv_nmos[vdss]))*1e3
let mload = (abs(@n.xfe.xcore.x1.xmnl.nsg13_lv_nmos[vds]) - abs(@n.xfe.xcore.x1.xmnl.nsg13_lv_nmos[vdss]))*1e3
let vrest = v(out)
let vin = v(in)
let vref = v(xfe.vrest)
shell rm -f manifest.txt
echo "margin fold_rest $&mfold" > manifest.txt
echo "margin pcas_rest $&mpcas" >> manifest.txt
echo "margin ncas_rest $&mncas" >> manifest.txt
echo "margin load_rest $&mload" >> manifest.txt
echo "out_rest_v = $&vrest"
echo "in_rest_v = $&vin"
echo "vrest_v = $&vref"
* --- loop gain: two ac runs, written for knit.post loop
set wr_singlescale
set wr_vecnames
alter VT acmag=1
alter IT acmag=0
ac dec 40 10 1G
let re_x = real(v(in))
let im_x = imag(v(in))
let re_y = real(v(ina))
let im_y = imag(v(ina))
let re_out = real(v(out))
let im_out = imag(v(out))
wrdata loop_ac1.dat re_x im_x re_y im_y re_out im_out
alter VT acmag=0
alter IT acmag=1
ac dec 40 10 1G
let il = 1 - i(vt)
let re_il = real(il)
let im_il = imag(il)
wrdata loop_ac2.dat re_il im_il
echo "ac loop_ac1.dat loop_ac2.dat" >> manifest.txt
* --- margins at the lowest OUT of a 50 fC charge
save out @n.xfe.xcore.x1.xmpf.nsg13_lv_pmos[vds] @n.xfe.xcore.x1.xmpf.nsg13_lv_pmos[vdss]
+ @n.xfe.xcore.x1.xmpc.nsg13_lv_pmos[vds] @n.xfe.xcore.x1.xmpc.nsg13_lv_pmos[vdss]
+ @n.xfe.xcore.x1.xmnc.nsg13_lv_nmos[vds] @n.xfe.xcore.x1.xmnc.nsg13_lv_nmos[vdss]
+ @n.xfe.xcore.x1.xmnl.nsg13_lv_nmos[vds] @n.xfe.xcore.x1.xmnl.nsg13_lv_nmos[vdss]
tran 0.5n 1.6u 0 2n
let tmfold = (abs(@n.xfe.xcore.x1.xmpf.nsg13_lv_pmos[vds]) - abs(@n.xfe.xcore.x1.xmpf.nsg13_lv_pmos[vdss]))*1e3
let tmpcas = (abs(@n.xfe.xcore.x1.xmpc.nsg13_lv_pmos[vds]) - abs(@n.xfe.xcore.x1.xmpc.nsg13_lv_pmos[vdss]))*1e3
let tmncas = (abs(@n.xfe.xcore.x1.xmnc.nsg13_lv_nmos[vds]) - abs(@n.xfe.xcore.x1.xmnc.nsg13_lv_nmos[vdss]))*1e3
let tmload = (abs(@n.xfe.xcore.x1.xmnl.nsg13_lv_nmos[vds]) - abs(@n.xfe.xcore.x1.xmnl.nsg13_lv_nmos[vdss]))*1e3
meas tran outlow min v(out) from=200n to=1.6u
meas tran tlow min_at v(out) from=200n to=1.6u
meas tran mfl find tmfold at=tlow
meas tran mpl find tmpcas at=tlow
meas tran mnl find tmncas at=tlow
meas tran mll find tmload at=tlow
echo "out_low_v = $&outlow"
echo "margin fold_low $&mfl" >> manifest.txt
echo "margin pcas_low $&mpl" >> manifest.txt
echo "margin ncas_low $&mnl" >> manifest.txt
echo "margin load_low $&mll" >> manifest.txt
.endc
.end
