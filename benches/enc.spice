KNIT enc bench: equivalent noise charge on the 10 pF strip
* knit_frontend (knit_bias in, the discriminator as the CSA's load) on the strip with its
* neighbours. .noise at OUT over 1 kHz to 1 GHz (ngspice's devices are noise sources in .noise
* only; the strip's resistors and the neighbours' 100 Ohm terminations are in it), then a 10 fC
* transient for the charge gain (peak excursion of OUT over 10 fC). `python3 -m knit.post enc`
* prints enc_e = output rms noise / (peak / 10 fC) / e, and the top noise contributors.
* The noise analysis needs an input source: the backplane's bias (VBPL, 0 V) serves; its transfer
* is not used.
.include $ROOT/benches/strip.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/stdcells.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice
.include $ROOT/benches/trim_tt.spice
.param qin=10
XSA vdda 0 knit_supply v={vdd}
VBPL bpl 0 dc 0 ac 1
XS in mid bpl knit_strip
XQ mid bpl knit_charge q={qin*1e-15} t0=100n
XI iref 0 knit_iref
XC d0 d1 d2 d3 d4 d5 vdda 0 knit_code code={trim_tt}
XFE in in iref d0 d1 d2 d3 d4 d5 out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload
.control
set wr_singlescale
set wr_vecnames
shell rm -f manifest.txt noise2.txt jnoise2.txt
noise v(out) VBPL dec 20 1k 1G 1
setplot noise2
print all > noise2.txt
setplot
noise v(out, xfe.vthr) VBPL dec 20 1k 1G 1
setplot noise4
print onoise_total > jnoise2.txt
setplot
save hit out vdda
tran 0.5n 1.5u 0 1n
let vsup = v(vdda)[0]
echo "vdd $&vsup" > manifest.txt
echo "noise noise2.txt" >> manifest.txt
echo "jnoise jnoise2.txt" >> manifest.txt
wrdata shot_10.dat v(hit) v(out)
echo "shot enc 10 100e-9 shot_10.dat" >> manifest.txt
alterparam qin = 40
reset
tran 0.5n 1.5u 0 1n
wrdata shot_40.dat v(hit) v(out)
echo "shot enc 40 100e-9 shot_40.dat" >> manifest.txt
.endc
.end
