.subckt budiv_pll vdd vss ref ibias en band ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 clk frame

* BIAS
xbias vdd vss ibias en ib_cp ib_vco budiv_bias

* CONTROL LOGIC
xctrl vdd vss ratio0 ratio1 ratio2 ratio3 ratio4 ratio5
+ word_hi0 word_hi1 word_hi2 word_hi3 word_hi4 word_hi5 word_hi6
+ word_lo0 word_lo1 word_lo2 word_lo3 word_lo4 word_lo5 word_lo6 budiv_ctrl

* LOOP
xpfd vdd vss ref frame en up upb dn dnb budiv_pfd
xcp vdd vss up upb dn dnb band en ib_cp vctrl budiv_cp
xlf vctrl vss budiv_lf
xvco vdd vss vctrl band en ib_vco clk_vco budiv_vco
xdiv vdd vss clk_vco en
+ word_hi0 word_hi1 word_hi2 word_hi3 word_hi4 word_hi5 word_hi6
+ word_lo0 word_lo1 word_lo2 word_lo3 word_lo4 word_lo5 word_lo6 frame budiv_div

* CLOCK PIN
xclkbuf vdd vss clk_vco en clk budiv_clkbuf
.ends budiv_pll
