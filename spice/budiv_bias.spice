.subckt budiv_bias vdd vss ibias en ib_cp ib_vco

* ENABLE
* The mirrors and ib_cp run while en is low, so the pump is at its operating point when en rises.
* Its long mirror gates would take 250 to 800 ns to charge from vss on 10 uA. Only ib_vco is switched off.
XMPI enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* INPUT MIRROR
* 20 uA in, long L against channel-length modulation across corners
XMN0 ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=2 as=1.36p ad=0.68p ps=6.68u pd=4.34u
* 10 uA into the PMOS diode, half of the input device
XMN1 pgate ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS OUTPUTS
* diode and outputs share W/L, 10 uA each; L=2u keeps the output current within a few % over the block headroom
XMP0 pgate pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=0.68p ps=6.68u pd=4.34u
XMP1 ib_cp pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=0.68p ps=6.68u pd=4.34u
XMP2 pv pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=0.68p ps=6.68u pd=4.34u
* VCO switch, two 4 um fingers. ib_vco sits near 0.45 V, so the switch has little gate drive at ss_cold,
* and a single 2 um device took 0.1% off the VCO's top frequency there.
XMSV1 ib_vco enb pv vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSV2 ib_vco enb pv vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE LOADS
* bias lines run across the macro to the pump and the VCO
XCW1 ib_cp vss cparasitic c=15f
XCW2 ib_vco vss cparasitic c=15f
XCW3 pgate vss cparasitic c=5f
XCW4 ibias vss cparasitic c=10f
XCW5 enb vss cparasitic c=1f
XCW6 pv vss cparasitic c=1f
.ends budiv_bias
