budiv divider bench

.param ratio=9
.param fin=850e6
.param ten=3n
* en release, the first match, then three frame periods of which the last two are measured
.param tstop={ten + (7*ratio + 2)/(2*fin) + 1n}

* SUPPLIES
* the divider has its own source so that its power can be read
vsup vdd 0 {vdd}
vsupdiv vdddiv 0 {vdd}

* CONSTANTS FOR THE MEASUREMENT
vfin nfin 0 {fin/1e9}
vratio nratio 0 {ratio}

* RATIO PINS
vr0 r0src 0 {vdd*(ratio - 2*floor(ratio/2))}
vr1 r1src 0 {vdd*(floor(ratio/2) - 2*floor(ratio/4))}
vr2 r2src 0 {vdd*(floor(ratio/4) - 2*floor(ratio/8))}
vr3 r3src 0 {vdd*(floor(ratio/8) - 2*floor(ratio/16))}
vr4 r4src 0 {vdd*(floor(ratio/16) - 2*floor(ratio/32))}
vr5 r5src 0 {vdd*(floor(ratio/32) - 2*floor(ratio/64))}
rr0 r0src ratio0 1k
rr1 r1src ratio1 1k
rr2 r2src ratio2 1k
rr3 r3src ratio3 1k
rr4 r4src ratio4 1k
rr5 r5src ratio5 1k
* band only sets the filter's units, which these nets would switch in the macro
vband bandsrc 0 0
rband bandsrc band 1k
xctrl vdd 0 ratio0 ratio1 ratio2 ratio3 ratio4 ratio5
+ match_hi0 match_hi1 match_hi2 match_hi3 match_hi4 match_hi5 match_hi6 match_hi7
+ match_lo0 match_lo1 match_lo2 match_lo3 match_lo4 match_lo5 match_lo6 match_lo7
+ band unit2 unit3 unit4 unit5 budiv_ctrl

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
* the clk pin buffer shares the VCO output with the divider, and frame drives the detector's fb input and the pin
xclkbuf vdd 0 clk en clkpin budiv_clkbuf
cclkpin clkpin 0 50f
rrefl refl 0 10k
xpfd vdd 0 refl frame en up upb dn dnb budiv_pfd
cframe frame 0 20f

* KLU at reltol 1e-3 left every figure of a tight run at tt, N=9 within 0.1 ps, and a 20 ps step instead of 5 ps
* moved duty by under 0.01% at ss_cold (see the design notes)
.option reltol=1e-3 klu
.tran 10p {tstop} 0 20p

.include $ROOT/benches/divider_figures.inc

.end
