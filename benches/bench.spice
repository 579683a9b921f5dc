* Relative includes, so that knit.trim's own decks read this file without signoff's $ROOT
.include parts.spice
.include strip.spice
.include stdcells.spice
.include trim_tt.spice

* LCOMP HIGH UNLESS A ROW SAYS OTHERWISE
.param lcomp=1

* SUPPLY, IREF, TRIM CODE, LCOMP AND STRIP
* BP is the strip's backplane: ground, except where the noise bench drives it.
.subckt knit_bench IN MID BP VDDA IREF D0 D1 D2 D3 D4 D5 LCOMP code=32 tr=0 was=-1 tcode=20n
XSA VDDA 0 knit_supply v={vdd} tr={tr}
XS IN MID BP knit_strip
XI IREF 0 knit_iref tr={tr}
XC D0 D1 D2 D3 D4 D5 VDDA 0 knit_code code={code} was={was} tcode={tcode}
XM LCOMP VDDA 0 knit_mode lcomp={lcomp}
.ends knit_bench
