# rigpipe6

rigpipe6 is a 6-bit, 11 MS/s two-channel pipeline ADC on SKY130 for the digital loop of a
multiphase buck controller. The controller runs it in bursts and powers it down between them,
so wake-up time and off current matter as much as resolution. One double-sampled,
bottom-plate, fully differential S&H serves both channels, and a shared full-rate
bottom-plate switch sets every sampling instant, so the channels are insensitive to timing
skew. A 4-bit RSD flash, a double-sampled gain-of-8 MDAC and a 3-bit flash follow, and the
RSD correction is synthesisable SystemVerilog.

This release is the whole converter in transistors. Every analog block is a hand-drawn
xschem schematic, and the S&H core is drawn in Magic and simulated from its extracted
netlist wherever a row names it. The last CI run, on a clean clone, ended SIGNOFF OPEN:
every row that it missed is listed in `signoff/pending`. The ramp misses by 2 to 3 LSB
near both ends of the range, because the stage-1 flash kicks the S&H output at the very
moment it decides (failure note 33), and at ss_cold the S&H also carries about 4 % of
the other channel's previous sample into each hold (section 3).

## 1. Block diagram

```
 vinp/vinn --> [S&H: sha_core + sha_ota] --shp/shn--> [stage-1 flash, 14 comparators] --c1..c14--+--> [rsd_logic] --> code[5:0], code_ch, valid
                                              |                                                 |
                                              +--> [MDAC: 2 x mdac_bank + mdac_ota] --resp/resn--> [stage-2 flash, 7] --s1..s7--+
 vrefp/vrefn --> [ladder, 32 x res_high_po] --> taps t1..t31, vrp/vrn to the DAC
 clk, en ------> [clkgen] --> phases, boosted phases, comparator clock, clk_dig, ch, run
 en -----------> [bias] --> OTA bias currents, vsum, rdy
 vcm ----------> OTA output clamps while each CMFB is held
```

## 2. Ports

The top cell `adc_top` (`spice/adc_top.sp`) has the following ports.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `vinp`, `vinn` | analog in | differential input around 0.9 V, 1 V full scale differential |
| `vrefp`, `vrefn` | analog in | 1.15 V and 0.65 V |
| `vcm` | analog in | 0.9 V. It takes the OTAs' start-up current while each CMFB is held, up to 796 uA and 19.8 pC at each wake-up at ff_hot in the review of design review case 24. Every bench drives it through 50 Ohm |
| `clk` | in | 5.5 MHz, 50 % duty, one sample on each edge |
| `en` | in | high to convert, low for power-down |
| `code5` .. `code0`, `code_ch`, `valid` | out | corrected code, its channel (1 for channel A), code valid |

## 3. Results

All figures below come from the whole `signoff run signoff/rigpipe6.toml` that `.ci/run`
made on a clean clone of commit 6b6d915, with an empty HOME, started on Wed Dec 23
17:31:49 UTC 2026 and ended at about 18:24 (`ci time: 3129 s`). Each figure is copied from
that run's `build/signoff/rigpipe6/spec/values.csv` or, for the wake time, from its wake
runs' `post.log`. `sha_core` was simulated from its extracted layout in every bench that
holds it, and every other block from its schematic. The run ended SIGNOFF OPEN. The worst
corner is given unless the row names one.

| Row | Limit | Result | Status |
|---|---|---|---|
| `ramp_tt`: 64-sample ramp, worst code error at tt | <= 1 LSB | 2 LSB | missed, pending |
| `ramp`: the same at every corner | <= 1 LSB | 3 LSB (ss_hot), 2 LSB at the other corners | missed, pending |
| `settle`: S&H error at +91 ns | <= 4 mV | 0.26 mV (ss_hot) | met |
| `gain_mismatch`: mean +- 3 sigma, 30 samples at tt | +-1.0 % | -0.57 % | met |
| `wake`: enable to first good code, codes 1 and 55 | <= 1000 ns | 542.7 to 544.0 ns at three points, no figure at five (a valid code 3 to 7 LSB off) | missed, pending |
| `pdown`: power-down current at ff_hot | <= 5 uA | 0.22 uA | met |
| `power`: 11 MS/s at tt | <= 3.0 mW | 1.31 mW | met |
| `sha_pm`, `sha_cm_pm` | >= 60, >= 45 deg | 77.4 (ss_cold), 83.5 (ff_hot) deg | met |
| `mdac_pm`, `mdac_cm_pm` | >= 60, >= 45 deg | 85.6 (ss_cold), 80.1 (tt) deg | met |
| `bias_start` | <= 1000 ns | 136.6 ns (ss_cold) | met |
| `bias_ramp` | 0.98 to 1.02 | 1.00 | met |
| `sha_ota_offset` (own), 3 sigma, 30 samples at tt | <= 3 mV | 2.93 mV | met |
| `mdac_ota_offset` (own), 3 sigma, 30 samples at tt | <= 5 mV | 3.72 mV | met |
| `comparator_offset` (own), 3 sigma, 30 samples at tt | <= 12 mV | 10.28 mV | met |
| `clkgen_margin` (own), 49 to 51 % duty | >= 45.45 ns | 67.35 ns (ss_cold, 51 %) | met |
| `clkgen_order` (own) | 1 | 1 | met |
| `wake_code_error` (own) | <= 1 LSB | 7 LSB (ff_hot, code 1) | missed, pending |
| `sha_memory` (own), share of the other channel's sample | +-0.5 % | 4.11 % (ss_cold) | missed, pending |
| `cm_error` (own), OTA output common mode minus tap 16 | +-2 mV | 2.93 mV (ss_hot) | missed, pending |
| `threshold_error` (own), comparator 13 | +-8 mV | 11.23 mV (ss_cold) | missed, pending |
| `tap_kick` (own) | <= 3 mV | 14.11 mV (ff_hot) | missed, pending |
| model, logic bench, reset test and flow rows | | not built | pending |

Both fault entries of `no_bias_startup` were caught, and `signoff/sha_core.toml` ended
SIGNOFF PASS in the same run (DRC, LVS, extraction, the `cap_match` row and the planted
layout fault `dummy_live`). `doc/failures.rst` records every design failure with its
cause and fix, and `doc/design_review.rst` the reviews of the plan, of the first cut and
of this release's changes.

## 4. Recorded runs

Four runs are too long or too wide for CI and are recorded instead. Each is started by
its own make target and writes its record from its own output.

| Target | Run | Record |
|---|---|---|
| `make burst` | a 16-code burst, 1.2 us of power-down and a second wake-up at tt and ff_hot (`signoff/burst.toml`) | this section |
| `make ron` | gate drive and on-resistance of every switch class at ss_cold and 1.62 V | `doc/ron.rst` |
| `make -j 3 crossings` | the short benches at six crossings of supply, temperature and passives that the locked corners miss | `doc/crossings.rst` |
| `make leakage` | power-down current of each block at ff_hot | `doc/leakage.rst` |

The burst run (`make burst`, started on Wed Dec 23 08:32:07 UTC 2026, before the OTA, bias
and S&H core drawings were merged, each of which netgen matched with its old netlist) gave
the following figures.

| Row | Limit | tt | ff_hot |
|---|---|---|---|
| `burst_wake`: second enable to first code within 1 LSB | <= 1000 ns | no figure | no figure |
| `burst_code_error`: worst valid code after the second enable | <= 1 LSB | 4 LSB | 4 LSB |
| `burst_off_current`: supply, references and vcm after the burst | <= 5 uA | 0.40 uA | 0.52 uA |
| `burst_charge`: charge per burst | <= 3.5 nC | 1.53 nC | 2.33 nC |

The second wake-up gives its first three valid codes 4 LSB off while both CMFBs still
settle (failure note 30).

The on-resistance run (started on Wed Dec 23 09:28:02 UTC 2026) finds every switch within
what its time constant allows at ss_cold except the S&H OTA input reset, whose pair has
26.4 kOhm at 0.90 V, a time constant of 13.2 ns against a gap of about 2 ns
(`doc/ron.rst`). That fits the S&H memory at ss_cold. The crossings run finds the MDAC
OTA's common-mode loop with 23.2 degrees of phase margin at ff, -40 C, 1.98 V and high
passives, and the comparator and S&H common-mode rows missed where they are missed at
the locked corners (`doc/crossings.rst`).

## 5. Using it

The project needs the `signoff` command installed on this machine, together with ngspice,
xschem, Magic, netgen, KLayout's Python module, Icarus Verilog, Yosys and the sky130A PDK
under `PDK_ROOT`. `signoff` is the project's sign-off: only a last line of `SIGNOFF PASS`
is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the list
in `signoff/pending`, which `make test` prints.

| Command | What it does |
|---|---|
| `make` | builds every netlist and the S&H layout, runs the whole converter at typical, then prints each ramp code and its error |
| `make test` | builds everything, runs the project's own tests, signs off the drawn S&H core (`signoff/sha_core.toml`) and runs the whole `signoff run` |
| `make layout` | draws the S&H core from `layout/sha_core.tcl` and checks Magic's DRC |

`.ci/run` installs the packages that the checks use and calls `make test`.
`$PYTHON_EXE tools/layout_png.py` writes the layout picture below from the drawn GDS.

## 6. S&H layout

The sixteen sampling-capacitor units sit in a common-centroid 4 by 4 array inside a ring
of twenty dummy units, so that each differential pair and channel A against channel B
share one centroid. The switches of the two channels are placed symmetrically about the
array, and the shared full-rate switch sits where both bottom-plate buses meet it with
equal length.

![S&H core layout](doc/sha_core_layout.png)

## 7. Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | hand-drawn schematics: the cells sha_core, sha_ota, mdac_bank, mdac_ota, comparator, ladder, bias and clkgen, and the leaves that the levels among them are built from, each with its symbol |
| `spice/` | levels above the cells: S&H, MDAC, both flashes, analog core, top cells |
| `layout/` | Magic script of the S&H core |
| `rtl/` | correction logic and its co-simulation wrapper |
| `flow/` | Yosys script that maps the logic to sky130_fd_sc_hd |
| `benches/` | ngspice testbenches, their shared sources and the scripts that turn their data into figures |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the figure script, planted faults |
| `tools/` | the gate-netlist converter, the layout picture and the generator of the crossing and on-resistance records |
| `doc/` | design review table, design notes, clock phases and the recorded runs |

## 8. Run times

The table gives the time of one run of each bench at ss_hot (the mismatch benches at tt,
the power benches at their own corner) in the CI run of section 3, from the write times
of each run's deck and log. ngspice runs on one thread, and eight runs shared the machine.

| Bench | Runs in the whole sign-off | Time-out | Time of one run |
|---|---|---|---|
| ramp | 4 | 80 min | 1733 s (1884 s at tt, 2184 s at ss_cold) |
| wake | 8 | 30 min | 683 s |
| power | 1 (tt) | 20 min | 557 s |
| clkgen | 12 | default | 202 s |
| settle | 4 | 20 min | 173 s |
| gain | 30 (tt) and 4 | 10 min | 156 s |
| pdown | 1 (ff_hot) | default | 107 s |
| startup | 4, and 8 more for the planted faults | default | 92 s |
| cmp_offset | 30 (tt) and 4 | default | 40 s |
| sha_loop, mdac_loop | 4, 4 | default | 5 and 3 s |

Every run took at most half of its time-out, the ramp at ss_cold (36 minutes of 80) and
the power run (557 s of 20 minutes) coming closest, so bringing the ramp down (R8 of the
design review) is still open. About half of a ramp or wake run goes to the time steps
that the co-simulated logic forces (failure note 27 records the try with kit-cell logic).
