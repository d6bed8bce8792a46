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
      +---------|  50%-duty /N    |<---+---||----|  match words from  |
frame <---------|  TSPC divider   |<-- clk_vco   |  N + 1 and N       |<--- ratio[5:0]
                |  en resets it   |<-- en        |  control logic     |
                +-----------------+              +--------------------+
```

The detector compares rising edges of ref and frame. The pump drives vctrl
through the second-order filter, and the VCO feeds the divider directly and
the clk pin through its own buffer. The divider is a ripple counter of
negative-edge TSPC toggle flops with a custom compare. It compares N + 1 after
a match taken with the clock high and N after one taken with the clock low,
so each half of frame is exactly N input half-periods at odd N too. Each
match is decoded one input period before its edge from the low pair of count
bits and an upper-bit compare that flops clocked by the counter register a
whole block of four periods early, so the long ripple never sits in the
per-period path.

Results
-------

Every figure below is from the CI run on a clean clone of this landing
(`.ci/run`, which runs `signoff run` on each configuration), unless the row
names another run. The divider is simulated from its extracted layout in
every bench that uses it. The other blocks are schematics, with junction
areas and estimated wire loads. Rows not met stand in `signoff/pending`
with their best figures. The divider rows repeat the figures of the previous
landing's CI run, as the divider did not change. This run's divider bench
runs are in its folder and have not been read row by row here.

| Row | Limit | Figure |
|---|---|---|
| lock_low_band, N=12, start 60 mV above | at most 40 cycles | 35 (tt), 40 (ss_hot), 39 (ss_cold), 31 (ff_cold), 30 (ff_hot); the settling row is not met at ss_hot and ss_cold, where the start below takes 42 and 41 cycles |
| lock_low_band_below, N=12, start 60 mV below | at most 40 cycles | 37 (tt), 42 (ss_hot), 41 (ss_cold), 31 (ff_cold), 32 (ff_hot); not met |
| lock_high_band, N=32, tt, start 60 mV above | at most 40 cycles | 34 |
| lock_high_band_below, N=32, tt | at most 40 cycles | 36 |
| power at 800 MHz, tt | at most 1.6 mW | 1.528 mW |
| power at 300 MHz, tt | none | 0.841 mW |
| model_agreement, N=12 | at most 25% | 8.57 (tt), 10.00 (ss_hot), 10.26% (ss_cold) |
| phase_margin_low_band, model, N=12 | at least 55 deg | 58.23 (ss_cold) to 61.48 deg (ss_hot), 60.74 at tt |
| phase_margin_high_band, model, N=32 | at least 55 deg | 60.44 (ff_cold) to 65.75 deg (ss_hot), 62.63 at tt |
| model_lock_low_band, model, N=12 from enable | at most 3 us | 0.54 (tt) to 1.82 us (ss_cold) |
| model_lock_high_band, model, N=32 from enable | at most 3 us | 0.82 (ff_hot) to 2.02 us (ss_cold) |
| vco_low_band_bottom | at most 250 MHz | 106.8 (ss_cold) to 198.0 MHz (ff_hot) |
| vco_low_band_top | at least 400 MHz | 525.7 (ss_cold) to 668.7 MHz (ff_hot) |
| vco_high_band_bottom | at most 400 MHz | 203.9 (ss_cold) to 365.8 MHz (ff_hot) |
| vco_high_band_top | at least 800 MHz | 907.3 (ss_cold) to 1286.2 MHz (ff_hot) |
| cp_mismatch, every corner | at most 5% | 0.03 to 0.13% |
| cp_mismatch_samples, tt | at most 5% | at most 1.64% over 20 samples in each band |
| amplifier_stability | at least 45 deg | 100.1 deg (ff_hot, band 0, 0.3 V) |
| startup | at most 200 ns | 50.1 to 88.9 ns (ss_cold, band 1) |
| divider_count at 850 MHz, ss_hot and ss_cold, extracted | within 0.01 | at most 1.41e-4 periods at N=2, 3, 9, 10 and 63 |
| divider_duty at 850 MHz, extracted | 47 to 53% | 50.78 to 51.70% at N=9 and 10 |
| divider_duty_samples, ss_hot, extracted | 47 to 53% | 50.69 to 51.85% at N=9 and 10 over 20 samples |
| divider_count_drawn, extracted | within 0.01 | at most 1.27e-4 periods (ss_cold, N=2) at N=2, 3, 9, 10 and 63 on the divider-alone bench; `signoff/budiv_div.toml` signs off with SIGNOFF PASS |
| ripple_low_band, tt (stretch) | at most 3 mV | 29.6 mV, not met |
| ripple_high_band, tt (stretch) | at most 3 mV | 17.4 mV, not met |
| jitter at 800 MHz, model estimate (stretch) | at most 4 ps | 3.80 ps at tt (2.46 random, 2.90 deterministic) and 2.92 to 3.14 ps at the slow corners; 4.90 (ff_cold) and 7.58 ps (ff_hot), not met |

The model's figures come from the model bench, which measures the pump,
the filter and the VCO's curve at each corner from their schematics, with
the divider's extracted netlist, and runs the exact discrete-time loop.
The jitter is an estimate from .noise of the VCO's converter and the pump
with the pump's aligned charge added, and is printed as one.

Rows of the project's own configuration (`signoff/budiv.toml`) hold what the
plan sets and the specification does not name. They come from the same CI
run. The Kvco windows are the loop model's, with three filter units at
N=12 and six at N=32 (doc/notes.rst, "Unit count from the band alone").

| Row | Window | Figure |
|---|---|---|
| kvco_lock_low_band, lock bench, N=12 | 0.33 to 1.25 GHz/V | 0.84 (ff_hot) to 1.07 (ss_cold) |
| kvco_low_band, vco bench at 300 MHz | 0.33 to 1.25 GHz/V | 0.84 (ff_hot) to 1.09 (ss_cold), 1.29 to 1 |
| kvco_high_band, vco bench at 800 MHz | 0.82 to 3.3 GHz/V | 1.95 (ss_hot) to 2.25 (ff_cold), 1.16 to 1 |
| VCO band margins | 238, 420, 380, 840 MHz | met at every corner (365.8 MHz at ff_hot and 907.3 MHz at ss_cold in band 1) |
| vco_duty at the clk pin | 45 to 55% | 50.1 (ss_cold) to 50.8% (ss_hot) |
| worst_phase_margin_low_band, model, N=10 to 16 | at least 55 deg | 57.82 (ss_cold, N=10) to 61.22 deg (ss_hot) |
| worst_phase_margin_high_band, model, N=16 to 32 | at least 55 deg | 58.26 (ff_cold, N=22) to 63.00 deg (ss_hot) |
| worst_l_half_ref_low_band, model | at most 0.5 | 0.263 (ff_hot) to 0.381 (ss_cold, N=10) |
| worst_l_half_ref_high_band, model | at most 0.5 | 0.305 (ff_hot) to 0.404 (ss_cold, N=18) |
| cycle_error rows, largest one-cycle period error over the last 16 cycles | at most 0.5% | 0.040 to 0.104% from above at N=12, 0.047% at N=32; 0.017 to 0.141% from below |
| idle_current on vctrl, every corner | within 20 nA | -6.43 nA (ff_hot) to 0.31 nA |
| idle_current_samples, tt | within 20 nA | 0.03 to 0.08 nA over 20 samples in each band |
| balancer_gain | at least 40 dB | 45.9 dB (ss_hot, band 1, 0.75 V) |
| pump_start, cpstart bench | at most 200 ns | 0.15 to 30.9 ns |
| divider_maximum, divmax bench, extracted | at least 1000 MHz | 1200 MHz at tt and the fast corners; at ss_cold and ss_hot N=2, 3 and 13 miscount at 1000 MHz, not met |
| vco_ceiling, ceiling bench, extracted divider | within 0.01 periods at 1.05 times the VCO at full control | the VCO reaches 1052.7 (ss_hot) to 2221.1 MHz (ff_cold) at full control, 1604.4 MHz at tt, and the divider miscounts (ceiling_error 64) at every corner; not met |

The lock bench also prints the pump current and Kvco at its lock point,
16.01 and 15.98 uA up and down at N=12 at tt and 32.45 and 32.41 uA at
N=32, where Kvco is 2.15 GHz/V. The VCO's curves per corner and the
model's phase margin and |L(-1)| against N per band are below, from the
model bench runs of the same CI run (`make plots`).

![Phase margin and |L(-1)| against N, model](doc/budiv_phase_margin.png)

![VCO curves per corner, schematic](doc/budiv_vco_curves.png)

Why the start below at the slow corners, the divider maximum and the VCO
ceiling are still open, and what was tried, is in `doc/notes.rst`. The faults found in the plan and in the
landings, and the test that covers each, are in `doc/design_review.rst`.

Layout
------

`make layout` draws the divider with Magic from `layout/budiv_div.tcl` and
`layout/budiv_cells.tcl` into `build/layout/budiv_div.gds`, and `make
picture` writes the picture below from it. The drawing places the kit's
sg13_lv devices, PMOS in one row and NMOS in another around a Metal3
channel, with the counter flops in count order. It takes 8910 um2 (335.6
by 26.55 um) and 1206 fF of wiring. It has no DRC error in the kit's deck,
passes `make rules` and matches the schematic in LVS, and both
configurations simulate the divider from its extracted netlist wherever a
bench uses it. The schematic carries no estimated wire loads for the
divider any more, and on its own it gives no second frame edge at ss_cold
at N=5 and above, because the first flop's x node needs the 6 fF of
wiring that the drawing gives it (doc/notes.rst, "First flop lifted on the
schematic at ss_cold"). Only the extracted netlist counts every locked
ratio, so `--schematic` runs of the divider do not stand for it.

On the extracted netlist the divider counts N=2, 3, 9, 10 and 63 at
850 MHz within 1.41e-04 periods at tt, ss_hot, ss_cold and ff_cold, with
duty 50.78 to 51.70% at N=9 and 10 at the slow corners (divider bench,
extracted layout, CI run of this landing). The clock does not yet load the first flop and the
match gate equally, the two match paths are not drawn alike, and the
divider draws 927 uW at N=9 at tt against the plan's 250 uW. These stand
in `signoff/pending` under drawn_divider.

![Divider layout](doc/budiv_div_layout.png)

Ratio sweep
-----------

`make sweep` runs the divider bench at 850 MHz for every ratio from 2 to 63
at tt and at ss_cold and prints a pass or fail line for each, failing a
ratio whose count is off by more than 0.01 periods, whose duty leaves 47 to
53%, or which prints no figure. On the drawn divider's extracted netlist
(`scripts/ratio_sweep.sh`, `build/sweep/tt` and `build/sweep/ss_cold`, with
ss_cold run in two parts, ratios 2 to 39 and then 40 to 63, the second and
the tt sweep partly beside the CI run) the sweep gives the table below.

| Corner | Passed | Worst count error | Duty |
|---|---|---|---|
| tt | 61 of 62 | 7.5e-05 periods (N=54) | 50.08 (N=62) to 52.28% (N=2) over the passing ratios |
| ss_cold | 58 of 62 | 7.5e-05 periods (N=54) | 50.13 to 52.35% (N=7) over the passing ratios |

The misses:

| Corner | Ratio | Figure | Cause |
|---|---|---|---|
| tt | 3 | count error -7.5e-06 periods, duty 53.36% | the rising-edge and falling-edge match paths are not drawn alike, so the two frame halves differ in latency |
| ss_cold | 2 | count error 1.4e-04 periods, duty 53.61% | the output path's rise and fall skew is a larger share of the short frame period |
| ss_cold | 3 | count error -5.1e-05 periods, duty 55.43% | as at tt |
| ss_cold | 4 | miscounts | the reset latch lets go 0.9 ns after the firing edge, and the hold on the rising-edge arm does not recover within the two periods that N=4 allows (doc/notes.rst, "Divider at N=4 on the drawing") |
| ss_cold | 5 | counts 8 | not yet looked into |

Before the drawing went in, the divider's schematic with estimated wire
loads passed 62 of 62 ratios at tt and 60 of 62 at ss_cold, where N=2 gave
54.23% duty and N=4 divided by 12. The sweep stands in `signoff/pending`
until both corners pass.

Crossings
---------

`make crossings` ran each block's shortest bench once, outside CI, at the
three corners of `signoff/crossings.toml` where the specification's ranges
cross: ff_lowv_hot (ff, 1.08 V, 125 C), ss_bcs (ss, 1.08 V, -40 C, res and
cap at bcs) and ff_wcs (ff, 1.32 V, 125 C, res and cap at wcs). The slow,
1.08 V, -40 C crossing is the locked ss_cold corner and runs in CI. Every
figure is from the schematic, in the runs `build/signoff/crossings` (cp,
loops, divider, startup, on the divider's schematic before it was drawn)
and, for the VCO with its clock comparator, one `signoff sim
signoff/crossings.toml vco --corner C --schematic --at band=B` run for
each corner and band. `make crossings` now runs the divider from its
extracted netlist, and the divider's crossings have not been run on it.

| Bench, figure | ff_lowv_hot | ss_bcs | ff_wcs |
|---|---|---|---|
| vco, low band bottom and top (MHz) | 257.6 (not met), 663.9 | 175.9, 523.1 | 191.2, 495.4 |
| vco, high band bottom and top (MHz) | 447.6 (not met), 1264.2 | 181.4, 968.5 | 260.8, 1124.4 |
| vco, Kvco at 300 and 800 MHz (GHz/V) | 0.74, 2.44 (not met) | 1.06 (not met), 1.57 (not met) | 0.80, 2.14 (not met) |
| vco, duty at the clk pin, low and high band | 50.4, 50.3% | 50.4, 50.7% | 49.8, 50.5% |
| cp, mismatch | 0.035 to 0.049% | 0.040 to 0.106% | 0.089 to 0.097% |
| cp, idle current on vctrl | -6.78 nA | 0.04 nA | -6.56 nA |
| loops, balancer phase margin | 93.4 deg | 99.7 deg | 107.5 deg |
| loops, balancer DC gain | 47.1 dB | 50.1 dB | 51.1 dB |
| divider at 850 MHz, count error at N=2, 3, 9, 10, 63 | within 4.5e-5 | within 4.5e-5 | within 4.5e-5 |
| divider, duty at N=9 and 10 | 50.33, 50.51% | 50.41, 50.88% | 50.23, 50.37% |
| startup, band 0 and 1 | 56.8, 61.9 ns | 69.6, 77.5 ns | 60.3, 62.0 ns |

The pump, its balancer, the divider and the start meet every row at all
three crossings. The VCO rows above are those of the previous VCO, with
its step pair, which missed the bottoms at ff with 1.08 V and 125 C and
Kvco at ss with the passives at bcs.

The exponential VCO fails vco_high_band_bottom at ff_lowv_hot. There its
high band runs at 432.1 MHz with control at 0.3 V, against at most 400 MHz,
so 400 MHz needs control below 0.3 V. The high band's top, 1466.4 MHz, and
the low band, 230.3 to 897.5 MHz, meet their rows there (vco bench,
schematic, `signoff sim signoff/crossings.toml vco --corner ff_lowv_hot
--schematic --samples 0 --at band=B`, one run for each band). Its other
crossings have not been run, and the startup figures above are of the
previous VCO too. These stand in `signoff/pending` under crossings.

Run times
---------

The CI run on a clean clone of the previous landing's code (`.ci/run` with
an empty HOME) took 5220 s, 87.0 minutes, and exited 2.
`signoff/budiv_div.toml` ended SIGNOFF PASS and `signoff/budiv.toml`
SIGNOFF FAIL, its spec check taking 84.5 minutes. Every failed item but
one was on the pending list. The one was lock_low_band_below, 42 cycles
at ss_hot and 41 at ss_cold against 40.

The start-below rows then became locked rows, with lock_low_band_below
among the rows not met in `signoff/pending`, and the circuits did not
change. The CI run on a clean clone of that commit took 7587 s, 126.5
minutes, and exited 0, with SIGNOFF PASS for `signoff/budiv_div.toml` and
SIGNOFF OPEN for `signoff/budiv.toml`, its spec check taking 122.3
minutes. The figures read from its log (the start-below, ripple and
jitter rows) equal the previous run's. Why it took longer on the same
circuits has not been looked into. The plan asks for 40 minutes and 25
for the longest bench, and neither is met. The lock bench
now runs twelve closed loops, both starts at N=12 at every corner and at
N=32 at tt, beside the model and ceiling benches.

Since the 75-minute CI run of an earlier landing the lock bench's closed
loop runs 56 reference cycles instead of 64, checked on cut runs, and the
divider bench takes a 20 ps step instead of 5 ps. Tying the control words
to the rails, trapezoidal integration in the lock bench, a 20 ps step on
the vco bench and a 250 ps step on the cp bench were tried and rejected.
Each trial and its check is in `doc/notes.rst` under "Run time". The time
stands in `signoff/pending` under ci_time.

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
| budiv_bias | spice/budiv_bias.spice | mirrors ibias to the pump and the VCO converter. The pump's leg stays biased while en is low, so the pump starts at its operating point, and only the VCO's current is switched off |
| budiv_pfd | spice/budiv_pfd.spice | two TSPC flops, reset pulse set by the pump's turn-on, held in reset while en is low |
| budiv_cp | spice/budiv_cp.spice | static up and down currents steered to vctrl or away from it, 16 uA doubled by band through twin sinks, two-stage complementary-input balancer on a trim PMOS |
| budiv_lf | spice/budiv_lf.spice | six units of 40 kOhm rppd, 9 pF and 62 fF of cap_cmim. Units 0 and 1 are always in use (20 kOhm, 18 pF, about 0.25 pF with vctrl's own load), units 2 to 5 join through NMOS switches at their bottom plates |
| budiv_vco | spice/budiv_vco.spice | eleven differential pairs on taps of a vdd ladder, whose tails grow so that the converter's current rises e-fold every 0.26 V of vctrl, and a band mirror giving 10/24 of it in the low band; five starved inverters with wide switches, a floor current and a clock comparator. Kvco is then nearly proportional to the frequency, so Kvco/N is alike at every ratio |
| budiv_clkbuf | spice/budiv_clkbuf.spice | clk pin driver |
| budiv_div | spice/budiv_div.spice, layout/budiv_div.tcl | the 50%-duty divider, drawn |
| budiv_ctrl | rtl/budiv_ctrl.sv | the divider's match words match_hi (from N + 1) and match_lo (from N), and the filter's units unit[5:2] from band, three units in the low band and six in the high band, synthesised to the kit's standard cells |
| budiv_pll | spice/budiv_pll.spice | the top level, which only connects the blocks |

Use
---

The project needs `signoff`, the sign-off command installed on the build
machine, which judges every figure against the locked limits in
`signoff/budiv.limits.toml`. Only its last line SIGNOFF PASS means signed
off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`. It also needs ngspice, Yosys, Magic, GNU make and patch, KLayout's Python
module in `$PYTHON_EXE` for `make rules`, and
Python 3 with the packages of `requirements.txt`. The kit is found under
PDK_ROOT (default `/opt/pdk`).

| Command | What it does |
|---|---|
| `make lock` | builds the control logic and the divider's layout and runs the closed loop at typical, N=12, low band, printing settle_cycles, power_mw, ripple_mv, kvco_ghz_v and the pump currents |
| `make layout` | draws the divider into `build/layout/budiv_div.gds`, which both configurations extract |
| `make test` | pytest of the measurement code, `make rules` on the drawn divider, then `signoff run` on each configuration in `signoff/` |
| `make sweep` | the divider bench at every ratio from 2 to 63 at tt and at ss_cold (`SWEEP_CORNERS` for others) |
| `make crossings` | each block's shortest bench (vco, cp, loops, divider, startup) at the corners where the specification's ranges cross, from `signoff/crossings.toml`, outside CI |
| `make rules GDS=path CELL=name` | the project's own check of LU.b and the wide-line spacing rules M1.e, M1.f, M2.e to M5.f and TM2.bR on the flattened cell, which the kit's deck run by signoff does not hold. It prints a line per rule with each violation's place in um, and fails on any violation or on a layout it cannot read |

`.ci/run` installs what it uses, checks that Magic is there, builds the control logic, runs `make test`
and prints `signoff/pending`.

`make lock` ends in make's "Error 1" after printing a locked loop's figures,
because `signoff sim` exits non-zero while the bench's stretch ripple row
misses and the model's row has no figure. Until those rows are met, read the
printed rows, not make's last line, to see whether the loop locked.

Benches
-------

| Bench | Kind | Prints |
|---|---|---|
| lock | `python3 -m budiv.lock` around ngspice | settle_cycles, power_mw, ripple_mv, kvco_ghz_v and icp_up_ua, icp_dn_ua at the lock point, and the start state |
| vco | deck | f_bottom_mhz, f_top_mhz, Kvco at 300 and 800 MHz, f_ceiling_mhz, duty_pct, power |
| cp | deck | mismatch_pct, idle_na on vctrl between pulses, qnet_fc with up and dn aligned, leak_pa on vctrl, reset_ps, settle_mv |
| cpstart | deck | start_ns, the time from en until the up and down currents stay within 2% of their settled values |
| loops | deck | pm_deg and dc_gain_db of the pump's current balancer (Tian's injection) |
| startup | deck | start_ns from en |
| divider | deck | ratio_error, duty_pct, reset_ps at 850 MHz |
| divider (`signoff/budiv_div.toml`) | deck, `benches/divider_alone.sp` | the same figures for the drawn divider alone, with its words from sources checked against the RTL and its neighbours' input capacitance as loads |
| ceiling | `python3 -m budiv.ceiling` around ngspice | vco_ceiling_mhz with vctrl at vdd in the high band, and ceiling_error, the count error farthest from zero at N=2, 3 and 13 with the divider bench clocked 5% above it |
| divmax | deck | fmax_mhz, the highest of 1000, 1100 and 1200 MHz up to which the divider counts N=2, 3 and 13 |
| enable | `python3 -m budiv.enable` around ngspice | lock_from_enable_us and peak_mhz from enable with vctrl at its preset, recorded, not a row |

The lock bench finds the locked control voltage and Kvco there from two
VCO runs with a staircase on the control, reads the pump's currents at that
voltage from a short run of the pump, takes the first frame edge from a
short run of the loop itself, then starts the closed loop with ref's first
edge on frame's and both filter capacitors 60 mV above the locked voltage,
and runs 56 reference cycles. Its own decks run at reltol=1e-3 on the KLU
solver (see the design notes for the check against a tight run). settle_cycles
is the end of the first window of eight reference cycles from which every
later window holds the mean VCO period within 0.1% of the target, with the
windows slid by one cycle and counted from the first reference edge.
