BUDIV
=====

BUDIV is a clock-multiplying PLL hard macro for a multiphase buck-controller
PMIC in IHP SG13G2. It multiplies a 25 MHz reference by N (2 to 63) to a
250 to 800 MHz clock for the PWM counter, in two bands, and returns the
divided clock, locked to the reference at 50% duty at every odd or even N, as
the converter's frame clock. It is built of sg13_lv devices, the kit's rppd
resistor and cap_cmim capacitors, and the kit's standard cells for the
control logic, for 1.08 to 1.32 V and -40 to 125 C.

```
           +-------+  up   +--------+ vctrl +---------+  clk_vco  +--------+
ref -----> |  PFD  |-----> |   CP   |---+-->|   VCO   |---------->| clkbuf |---> clk
      +--> | TSPC  |-----> |  NMOS  |   |   | 5-stage |     |     +--------+
      |    +-------+  dn   | switch |   |   | starved |     |
      |                    +--------+  +-+  +---------+     |
      |                       ^ band   |R|     ^ band, en   |
      |                       |        +-+                  v
      |  frame  +-----------------+    |C1  C2    +--------------------+
      +---------|  50%-duty /N    |<---+---||----|  word_hi = N + 1   |
frame <---------|  TSPC divider   |<-- clk_vco   |  word_lo = N       |<--- ratio[5:0]
                |  en resets it   |<-- en        |  control logic     |
                +-----------------+              +--------------------+
```

The detector compares rising edges of ref and frame. The pump drives vctrl
through the second-order filter, and the VCO feeds the divider directly and
the clk pin through its own buffer. The divider is a ripple counter of
negative-edge TSPC toggle flops with a custom compare. It compares N + 1 after
a match taken with the clock high and N after one taken with the clock low,
so each half of frame is exactly N input half-periods at odd N too.

RESULTS

@@RESULTS@@

Pins
----

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ref | input | 25 MHz reference |
| ibias | input | 20 uA into the pin |
| en | input | high runs the loop. Low stops the VCO, holds the divider and detector in reset and opens the pump |
| band | input | 0 for 250 to 400 MHz, 1 for 400 to 800 MHz and twice the pump current |
| ratio[5:0] | input | N, 2 to 63. A value below 2 is taken as 2 |
| clk | output | VCO clock, 50 fF load |
| frame | output | divided clock, 50% duty, 20 fF load, low while en is low |

Blocks
------

| Cell | File | Contents |
|---|---|---|
| budiv_bias | spice/budiv_bias.spice | mirrors ibias to the pump and the VCO converter, no current while en is low |
| budiv_pfd | spice/budiv_pfd.spice | two TSPC flops, reset pulse set by the pump's turn-on, held in reset while en is low |
| budiv_cp | spice/budiv_cp.spice | NMOS switches at the low side, PMOS mirror for up, complementary-input current balancer |
| budiv_lf | spice/budiv_lf.spice | 10 kOhm rppd, 35 pF of cap_cmim plates, 0.5 pF on vctrl |
| budiv_vco | spice/budiv_vco.spice | rppd-degenerated converter with replica, five starved inverters, band leg, floor and ceiling currents, level restorer |
| budiv_clkbuf | spice/budiv_clkbuf.spice | clk pin driver |
| budiv_div | spice/budiv_div.spice | the 50%-duty divider |
| budiv_ctrl | rtl/budiv_ctrl.sv | word_hi = N + 1 and word_lo = N, synthesised to the kit's standard cells |
| budiv_pll | spice/budiv_pll.spice | the top level, which only connects the blocks |

Use
---

The project needs `signoff`, the sign-off command installed on the build
machine, which judges every figure against the locked limits in
`signoff/budiv.limits.toml`. Only its last line SIGNOFF PASS means signed
off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`. It also needs ngspice, Yosys, GNU make and patch, and
Python 3 with the packages of `requirements.txt`. The kit is found under
PDK_ROOT (default `/opt/pdk`).

| Command | What it does |
|---|---|
| `make lock` | builds the control logic and runs the closed loop at typical, N=12, low band, printing settle_cycles, power_mw and ripple_mv |
| `make test` | pytest of the measurement code, then `signoff run` on each configuration in `signoff/` |
| `make sweep` | the divider bench at every ratio from 2 to 63 at tt and at ff_cold |

`.ci/run` installs what it uses, builds the control logic, runs `make test`
and prints `signoff/pending`.

Benches
-------

| Bench | Kind | Prints |
|---|---|---|
| lock | `python3 -m budiv.lock` around ngspice | settle_cycles, power_mw, ripple_mv, and the start state |
| vco | deck | f_bottom_mhz, f_top_mhz, Kvco at 300 and 800 MHz, f_ceiling_mhz, duty_pct, power |
| cp | deck | mismatch_pct, qnet_fc with up and dn aligned, leak_pa on vctrl, reset_ps |
| loops | deck | pm_deg of the pump's current balancer (Tian's injection) |
| startup | deck | start_ns from en |
| divider | deck | ratio_error, duty_pct, reset_ps at 850 MHz |

The lock bench finds the locked control voltage from short VCO runs, takes
the first frame edge from a short run of the loop itself, then starts the
closed loop with ref's first edge on frame's and both filter capacitors
60 mV above the locked voltage, and runs 66 reference cycles. settle_cycles
is the end of the first window of eight reference cycles from which every
later window holds the mean VCO period within 0.1% of the target, with the
windows slid by one cycle and counted from the first reference edge.
