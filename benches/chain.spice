KNIT chain bench: charge in, ToT code out, through the whole channel
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice
.include $ROOT/cells/knit_channel.spice
.include $ROOT/benches/counter_cosim.spice

* BENCH, DIGITAL SUPPLY, CLOCK AND RESET
XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 lcomp knit_bench code={trim_tt}
XSD vddd 0 knit_supply v={vddd}
XK clk 0 knit_clock v={vddd}
XR rst_n 0 knit_reset v={vddd}

* CHARGES
* All three go into one transient, because the Icarus image behind d_cosim runs once a process
* and cannot be reset. Each code is read just before the next charge.
XQ1 mid 0 knit_charge q=6f t0=0.2u
XQ2 mid 0 knit_charge q=25f t0=1.2u
XQ3 mid 0 knit_charge q=50f t0=2.7u

* CHANNEL
XCH in iref d0 d1 d2 d3 d4 d5 lcomp clk rst_n hit tot0 tot1 tot2 tot3 tot4 tot5 tot6 tot7 valid
+ vdda 0 vddd 0 knit_channel

.control
set wr_singlescale
set wr_vecnames
shell rm -f manifest.txt
save hit xch.out tot0 tot1 tot2 tot3 tot4 tot5 tot6 tot7 valid vdda vddd
tran 0.5n 4.7u 0 1n
let vsup = v(vdda)[0]
let vsupd = v(vddd)[0]
echo "vdd $&vsup" > manifest.txt
echo "vddd $&vsupd" >> manifest.txt
echo "tclk 10e-9" >> manifest.txt
let out = v(xch.out)
wrdata chain.dat v(hit) out v(tot0) v(tot1) v(tot2) v(tot3) v(tot4) v(tot5) v(tot6) v(tot7) v(valid)
echo "shot chain 6 0.2e-6 chain.dat 1.19e-6" >> manifest.txt
echo "shot chain 25 1.2e-6 chain.dat 2.69e-6" >> manifest.txt
echo "shot chain 50 2.7e-6 chain.dat 4.7e-6" >> manifest.txt
.endc
.end
