KNIT chain bench: charge in, ToT code out, through the whole channel
* knit_channel with every analog block as transistors; the counter is rtl/knit_counter.sv in
* Icarus through ngspice's d_cosim (benches/counter_cosim.spice), behind a kit buffer on HIT.
* CLK 100 MHz with 100 ps edges through 50 Ohm, RST_N released at 20 ns, trim code TRIM_TT.
* Charges 6, 25 and 50 fC into the strip's middle at 200 ns, each its own transient, read out
* 300 ns after the longest expected pulse. `python3 -m knit.post chain` prints code_error_lsb:
* the largest |code - analog ToT / 10 ns|, or 255 if a charge misfires or the codes do not rise.
.include $ROOT/benches/strip.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/stdcells.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice
.include $ROOT/cells/knit_channel.spice
.include $ROOT/benches/counter_cosim.spice
.include $ROOT/benches/trim_tt.spice
.param qin=6
XSA vdda 0 knit_supply v={vdd}
XSD vddd 0 knit_supply v={vddd}
XS in mid 0 knit_strip
XQ mid 0 knit_charge q={qin*1e-15} t0=200n
XI iref 0 knit_iref
XC d0 d1 d2 d3 d4 d5 vdda 0 knit_code code={trim_tt}
XK clk 0 knit_clock v={vddd}
XR rst_n 0 knit_reset v={vddd}
XCH in iref d0 d1 d2 d3 d4 d5 clk rst_n hit tot0 tot1 tot2 tot3 tot4 tot5 tot6 tot7 valid
+ vdda 0 vddd 0 knit_channel
.control
set wr_singlescale
set wr_vecnames
shell rm -f manifest.txt
op
let vsup = v(vdda)
let vsupd = v(vddd)
echo "vdd $&vsup" > manifest.txt
echo "vddd $&vsupd" >> manifest.txt
echo "tclk 10e-9" >> manifest.txt
foreach q 6 25 50
  alterparam qin = $q
  reset
  let tstop = 200e-9 + 300e-9 + $q * 1e-15 / 30e-9
  save hit xch.xfe.out tot0 tot1 tot2 tot3 tot4 tot5 tot6 tot7 valid
  tran 0.5n $&tstop 0 1n
  let out = v(xch.xfe.out)
  wrdata chain_{$q}.dat v(hit) out v(tot0) v(tot1) v(tot2) v(tot3) v(tot4) v(tot5) v(tot6) v(tot7) v(valid)
  echo "shot chain $q 200e-9 chain_{$q}.dat" >> manifest.txt
end
.endc
.end
