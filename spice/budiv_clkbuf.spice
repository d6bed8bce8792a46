.subckt budiv_clkbuf vdd vss in en clk

* GATE
* en low holds clk low while the ring is stopped
XMP1 nb in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP2 nb en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN1 nb in ns vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN2 ns en vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* DRIVER
* sized for the 50 fF clock root, about 40 ps edges at typical
XMP3 clk nb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=0.68u
XMN3 clk nb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* WIRE LOADS
XCW1 nb vss cparasitic c=1f
XCW2 ns vss cparasitic c=0.5f
XCW3 clk vss cparasitic c=2f
.ends budiv_clkbuf
