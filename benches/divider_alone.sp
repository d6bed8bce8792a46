budiv divider alone

.param ratio=9
.param fin=850e6
.param ten=3n
* en release, the first match, then three frame periods of which the last two are measured
.param tstop={ten + (7*ratio + 2)/(2*fin) + 1n}

* SUPPLIES
vsup vdd 0 {vdd}
vsupdiv vdddiv 0 {vdd}

* CONSTANTS FOR THE MEASUREMENT
vfin nfin 0 {fin/1e9}
vratio nratio 0 {ratio}

* MATCH WORDS
* The words are static once the ratio is set, so they come from sources here, formed as the control logic
* forms them: bit 0 is the word's clock edge, bits 1 and 2 the low pair of state = floor(word/2) - 1, bit 3
* flags an upper part of 0, and bits 4 to 7 hold the upper part less one, modulo 16. A test compares them
* with the logic at every ratio.
.param ratio_clamped={max(ratio, 2)}
.param word_hi={ratio_clamped + 1}
.param word_lo={ratio_clamped}
.param state_hi={floor(word_hi/2) - 1}
.param state_lo={floor(word_lo/2) - 1}
.param upper_hi={floor(state_hi/4)}
.param upper_lo={floor(state_lo/4)}
.param less_hi={upper_hi + 15 - 16*floor((upper_hi + 15)/16)}
.param less_lo={upper_lo + 15 - 16*floor((upper_lo + 15)/16)}
vmh0 mhsrc0 0 {vdd*(word_hi - 2*floor(word_hi/2))}
vmh1 mhsrc1 0 {vdd*(state_hi - 2*floor(state_hi/2))}
vmh2 mhsrc2 0 {vdd*(floor(state_hi/2) - 2*floor(state_hi/4))}
vmh3 mhsrc3 0 {vdd*(1 - min(upper_hi, 1))}
vmh4 mhsrc4 0 {vdd*(less_hi - 2*floor(less_hi/2))}
vmh5 mhsrc5 0 {vdd*(floor(less_hi/2) - 2*floor(less_hi/4))}
vmh6 mhsrc6 0 {vdd*(floor(less_hi/4) - 2*floor(less_hi/8))}
vmh7 mhsrc7 0 {vdd*(floor(less_hi/8) - 2*floor(less_hi/16))}
vml0 mlsrc0 0 {vdd*(word_lo - 2*floor(word_lo/2))}
vml1 mlsrc1 0 {vdd*(state_lo - 2*floor(state_lo/2))}
vml2 mlsrc2 0 {vdd*(floor(state_lo/2) - 2*floor(state_lo/4))}
vml3 mlsrc3 0 {vdd*(1 - min(upper_lo, 1))}
vml4 mlsrc4 0 {vdd*(less_lo - 2*floor(less_lo/2))}
vml5 mlsrc5 0 {vdd*(floor(less_lo/2) - 2*floor(less_lo/4))}
vml6 mlsrc6 0 {vdd*(floor(less_lo/4) - 2*floor(less_lo/8))}
vml7 mlsrc7 0 {vdd*(floor(less_lo/8) - 2*floor(less_lo/16))}

* 1 kOhm in series with each word, as on the ratio pins of the divider bench
rmh0 mhsrc0 match_hi0 1k
rmh1 mhsrc1 match_hi1 1k
rmh2 mhsrc2 match_hi2 1k
rmh3 mhsrc3 match_hi3 1k
rmh4 mhsrc4 match_hi4 1k
rmh5 mhsrc5 match_hi5 1k
rmh6 mhsrc6 match_hi6 1k
rmh7 mhsrc7 match_hi7 1k
rml0 mlsrc0 match_lo0 1k
rml1 mlsrc1 match_lo1 1k
rml2 mlsrc2 match_lo2 1k
rml3 mlsrc3 match_lo3 1k
rml4 mlsrc4 match_lo4 1k
rml5 mlsrc5 match_lo5 1k
rml6 mlsrc6 match_lo6 1k
rml7 mlsrc7 match_lo7 1k

* INPUT CLOCK
* 100 ps edges through 50 Ohm into two inverters sized as the VCO's output buffer
vclk clksrc 0 pulse(0 {vdd} 0.2n 100p 100p {0.5/fin - 100p} {1/fin})
rclk clksrc clkin 50
XMPB1 ob clkin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB1 ob clkin 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB2 clk ob vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNB2 clk ob 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
cob ob 0 1f

* ENABLE
ven ensrc 0 pulse(0 {vdd} {ten} 100p 100p 1 2)
ren ensrc en 50

* DEVICE UNDER TEST
xdiv vdddiv 0 clk en
+ match_hi0 match_hi1 match_hi2 match_hi3 match_hi4 match_hi5 match_hi6 match_hi7
+ match_lo0 match_lo1 match_lo2 match_lo3 match_lo4 match_lo5 match_lo6 match_lo7 frame budiv_div

* LOADS
* The clk pin buffer's input takes 6.2 fF and the detector's fb input 2.8 fF (charge over a full swing,
* schematic, tt), with 1 fF of wire on clk and the pin's 20 fF on frame.
cclkbuf clk 0 7.2f
cframe frame 0 22.8f

* KLU at reltol 1e-3 left every figure of a tight run at tt, N=9 within 0.1 ps, and a 20 ps step instead of 5 ps
* moved duty by under 0.01% at ss_cold (see the design notes)
.option reltol=1e-3 klu
.tran 10p {tstop} 0 20p

.include $ROOT/benches/divider_figures.inc

.end
