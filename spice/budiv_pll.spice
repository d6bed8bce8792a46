.subckt budiv_pll vdd vss ref ibias en band ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 clk frame

* BIAS
xbias vdd vss ibias en ib_cp ib_vco budiv_bias

* CONTROL LOGIC
xctrl vdd vss ratio0 ratio1 ratio2 ratio3 ratio4 ratio5
+ match_hi0 match_hi1 match_hi2 match_hi3 match_hi4 match_hi5 match_hi6 match_hi7
+ match_lo0 match_lo1 match_lo2 match_lo3 match_lo4 match_lo5 match_lo6 match_lo7
+ band unit2 unit3 unit4 unit5 budiv_ctrl

* LOOP
xpfd vdd vss ref frame en up upb dn dnb budiv_pfd
xcp vdd vss up upb dn dnb band en ib_cp vctrl budiv_cp
xlf vctrl vss unit2 unit3 unit4 unit5 budiv_lf
xvco vdd vss vctrl band en ib_vco clk_vco budiv_vco
xdiv vdd vss clk_vco en
+ match_hi0 match_hi1 match_hi2 match_hi3 match_hi4 match_hi5 match_hi6 match_hi7
+ match_lo0 match_lo1 match_lo2 match_lo3 match_lo4 match_lo5 match_lo6 match_lo7 frame budiv_div

* CLOCK PIN
xclkbuf vdd vss clk_vco en clk budiv_clkbuf
.ends budiv_pll
