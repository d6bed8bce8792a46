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

Results
-------

Every figure below is from the schematic (no block is drawn yet), with
junction areas and estimated wire loads, and names the run that made it.
Rows not met stand in `signoff/pending` with their best figures.

| Row | Limit | Figure | Run |
|---|---|---|---|
| lock_low_band, N=12, tt | at most 40 cycles | 32 cycles, start phase 0.4 ps | `make lock` |
| lock_low_band, N=12, other corners | at most 40 cycles | 40 (ss_hot), 27 (ff_cold), 28 (ff_hot); ss_cold does not lock, not met | CI run, `make test` |
| lock_high_band, N=32, tt | at most 40 cycles | 33 cycles, start phase 0.3 ps | CI run, `make test`, and `signoff sim signoff/budiv.toml lock --corner tt --schematic --samples 0 --at ratio=32 --at band=1` |
| power at 800 MHz, tt | at most 1.6 mW | 0.572 mW | the same run |
| power at 300 MHz, tt | none | 0.269 mW | `make lock` |
| ripple_low_band, tt (stretch) | at most 3 mV | 61 mV, not met | `make lock` |
| ripple_high_band, tt (stretch) | at most 3 mV | 79 mV, not met | the N=32 run |
| cp_mismatch, every corner | at most 5% | 0.63 to 2.14% | `signoff sim signoff/budiv.toml cp --corner C --schematic --samples 0` |
| cp_mismatch_samples, tt | at most 5% | 6.2% worst over 20 samples in each band (tt, band 0), 4 of 40 runs outside, not met | CI run, `make test` |
| amplifier_stability, every corner | at least 45 deg | 56.9 deg (ff_hot, band 0, 0.3 V) | CI run, `make test` |
| startup, every corner but ss_cold | at most 200 ns | 49.2 to 90.5 ns (tt 59.6 and 70.7 ns in bands 0 and 1) | CI run, `make test` |
| startup, ss_cold | at most 200 ns | 98.8 ns (band 0), no second frame toggle within 390 ns (band 1), not met | CI run, `make test` |
| vco band 0, tt | at most 250 / at least 400 MHz | 159.3 / 456.7 MHz, ceiling 524 MHz | `signoff sim signoff/budiv.toml vco --corner tt --schematic --samples 0 --at band=0` |
| vco band 1, tt | at most 400 / at least 800 MHz | 237.7 / 891.4 MHz, ceiling 992 MHz | the same, band 1 |
| vco, slow and fast corners | as above | band 0 top 371 MHz at ss_hot, band 1 top 570 MHz at ss_cold, bottoms 254 and 410 MHz at ff_hot, not met | the same, every corner |
| divider_count at 850 MHz | within 0.01 | exact at N=2, 3, 9, 10, 63 at tt and ff_cold; misses at ss_hot (N=2, 3, 9) and ss_cold (every ratio) | `scripts/ratio_sweep.sh CORNER 2 3 9 10 63` |
| divider_duty at 850 MHz | 47 to 53% | 50.5 to 50.8% at tt (N=9, 10), 50.9% at ss_hot (N=10) | the same |
| divider maximum, N=32 | above the VCO ceiling | 1.0 GHz at tt, 450 MHz at ss_cold | a copy of the divider bench at other input frequencies |

The slow-corner misses of the VCO and the divider, and their causes, are in
`doc/notes.rst`. The faults found in the plan before design, and the test
that covers each, are in `doc/design_review.rst`.

Ratio sweep
-----------

`make sweep` runs the divider bench at 850 MHz for every ratio from 2 to 63
at tt (`SWEEP_CORNER=ff_cold` for another corner) and prints a pass or fail
line for each, failing a ratio that prints no figure.

| Ratios | Result at tt, 850 MHz, schematic |
|---|---|
| 2 to 54 | all 53 pass, worst ratio_error 6.5e-05 periods, duty 50.08 to 52.65% |
| 55 to 63 | not run to the end. The sweep was stopped at ratio 56 to free the cores for the CI run. N=63 passes at tt in `scripts/ratio_sweep.sh tt 2 3 10 63` |

Run times
---------

The longest bench is the closed loop at N=32 in the high band at tt. It took
61.5 minutes of wall time in the CI run, which shares the machine's eight
cores among all benches. In that run the spec check took 3902 s (65
minutes), the planted fault 376 s, and the whole of `.ci/run` on a clean
clone 4284 s (71 minutes). That run ended SIGNOFF FAIL on one row,
cp_mismatch_samples, which was not yet in `signoff/pending`. Every other
failing row was listed. The row has since been added with its figure, and
the whole run has not been repeated.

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
