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
netlist wherever a row names it. Each comparator input now reaches its gate through a
track switch that opens before the comparator clock, so the kick of fourteen comparators
no longer moves the S&H output at the stage-1 decision (failure note 35), and a boosted
OTA input reset removes the S&H memory at ss_cold (failure notes 36 and 37). The last CI
run and its figures are in section 3. Every row that it missed is listed in
`signoff/pending`.

## 1. Block diagram

```
 vinp/vinn --> [S&H: sha_core + sha_ota] --shp/shn--> [stage-1 flash, 14 comparators] --c1..c14--+--> [rsd_logic] --> code[5:0], code_ch, valid
                                              |                                                 |
                                              +--> [MDAC: 2 x mdac_bank + mdac_ota] --resp/resn--> [stage-2 flash, 7] --s1..s7--+
 vrefp/vrefn --> [ladder, 32 x res_high_po] --> taps t1..t31, vrp/vrn to the DAC
 clk, en ------> [clkgen] --> phases, boosted phases, flash track phase fl_bst, comparator clock, clk_dig, ch, run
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
made on a clean clone of commit 24186ef, with an empty HOME, started on Wed Dec 23
23:40:11 UTC 2026 and ended at 01:04:43 (84.5 minutes). Each figure is copied from that
run's `build/signoff/rigpipe6/spec/values.csv`, and the wake times from its wake runs'
`post.log`. `sha_core` was simulated from its extracted layout in every bench that holds
it, and every other block from its schematic. That run ended SIGNOFF FAIL for one reason
only: the pending list still held the `ramp` row, which the run met at every corner.
The row was then taken off the list. Since that run only documents, the pending list,
the text of one size note in `comparator_track.sch` (the same netlist) and the structure
of `benches/figures.py` have changed, and the figure script gives the same figures from
that run's data. The worst corner is given unless the row names one.

| Row | Limit | Result | Status |
|---|---|---|---|
| `ramp_tt`: 64-sample ramp, worst code error at tt | <= 1 LSB | 0 LSB | met |
| `ramp`: the same at every corner | <= 1 LSB | 0 LSB at all four corners | met |
| `settle`: S&H error at +91 ns | <= 4 mV | 0.29 mV (ss_cold) | met |
| `gain_mismatch`: mean +- 3 sigma, 30 samples at every corner | +-1.0 % | -0.59 % (ss_cold) | met |
| `wake`: enable to first good code, codes 1 and 55 | <= 1000 ns | 539.6 to 544.1 ns at five points, no figure at tt with code 1 and at ff_hot (a valid code 3 to 7 LSB off) | missed, pending |
| `pdown`: power-down current at ff_hot | <= 5 uA | 0.22 uA | met |
| `power`: 11 MS/s at tt | <= 3.0 mW | 1.30 mW | met |
| `sha_pm`, `sha_cm_pm` | >= 60, >= 45 deg | 81.3 (ss_cold), 82.7 (tt) deg | met |
| `mdac_pm`, `mdac_cm_pm` | >= 60, >= 45 deg | 87.6 (ss_cold), 78.9 (ff_hot) deg | met |
| `bias_start` | <= 1000 ns | 136.6 ns (ss_cold) | met |
| `bias_ramp` | 0.98 to 1.02 | 1.00 | met |
| `sha_ota_offset` (own), 3 sigma, 30 samples at tt | <= 3 mV | 2.93 mV | met |
| `mdac_ota_offset` (own), 3 sigma, 30 samples at tt | <= 5 mV | 3.72 mV | met |
| `comparator_offset` (own), 3 sigma, 30 samples at tt | <= 12 mV | 7.36 mV | met |
| `clkgen_margin` (own), 49 to 51 % duty | >= 45.45 ns | 67.31 ns (ss_cold, 51 %) | met |
| `clkgen_order` (own) | 1 | 1 | met |
| `wake_code_error` (own) | <= 1 LSB | 7 LSB (ff_hot, code 1) | missed, pending |
| `sha_memory` (own), share of the other channel's sample | +-0.5 % | 0.12 % (ff_hot) | met |
| `cm_error` (own), OTA output common mode minus tap 16 | +-2 mV | 2.50 mV (ff_hot) | missed, pending |
| `threshold_error` (own), comparator 13 | +-8 mV | 0.56 mV (ss_hot) | met |
| `tap_kick` (own) | <= 3 mV | 1.66 mV (ff_hot) | met |
| `flash_threshold` (own), outer comparators of both flashes in the converter | +-15 mV | -12.29 mV (ff_hot) | met |
| `flash_common_mode` (own), signal gates minus reference gates at the decision | +-10 mV | -11.67 mV (ff_hot) | missed, pending |
| model, logic bench, reset test and flow rows | | not built | pending |

Both fault entries of `no_bias_startup` were caught, and `signoff/sha_core.toml` ended
SIGNOFF PASS in the same run (DRC, LVS, extraction, the `cap_match` row and the planted
layout fault `dummy_live`). The wake misses come from the common modes of both OTAs,
which still settle when `valid` rises after a wake-up (failure note 30).
`doc/failures.rst` records every design failure with its cause and fix, and
`doc/design_review.rst` the reviews of the plan, of the first cut, of the corners and
layout work and of the flash track switches.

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
settle (failure note 30). None of the three recorded runs in this section was made
again on this release, so none of them holds the flash track switches or the boosted
OTA input reset.

The on-resistance run (started on Wed Dec 23 09:28:02 UTC 2026) finds every switch within
what its time constant allows at ss_cold except the S&H OTA input reset, whose pair has
26.4 kOhm at 0.90 V, a time constant of 13.2 ns against a gap of about 2 ns
(`doc/ron.rst`). That fits the S&H memory at ss_cold, which a booster on the reset's nfet
has since removed (failure note 36), while `make ron` still reads that nfet's old gate
line. The crossings run finds the MDAC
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
| `make` | builds every netlist and the S&H layout, runs the whole converter at typical (about 30 minutes of one core, with the elapsed time printed every minute), then prints each ramp code beside its ideal code and its error. It exits 0 whenever the simulation completed, because judging the rows is `make test`'s |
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
| `tests/` | tests of the figure script and of the flash figures, planted faults |
| `tools/` | the gate-netlist converter, the layout picture and the generator of the crossing and on-resistance records |
| `doc/` | design review table, design notes, clock phases and the recorded runs |

## 8. Run times

The table gives the time of one run of each bench in the CI run of section 3, from the
write times of each run's deck and log, the slowest of its corners. ngspice runs on one
thread, and eight runs shared the machine. The whole `.ci/run` took 84.5 minutes, above
the 60 minutes that CI aims at, mostly because the lock runs the 30 `gain` samples at
every corner (289 CPU minutes in all) and the `gain` deck could not be shortened without
biasing its memory figure (failure note 38).

| Bench | Runs in the whole sign-off | Time-out | Time of one run |
|---|---|---|---|
| ramp | 4 | 80 min | 2126 s (ss_cold) |
| power | 1 (tt) | 45 min | 1240 s |
| wake | 8 | 30 min | 630 s |
| flash | 4 | 40 min | 447 s |
| settle | 4 | 20 min | 304 s |
| gain | 120 samples and 4 | 10 min | 236 s |
| clkgen | 12 | default | 205 s |
| pdown | 1 (ff_hot) | default | 115 s |
| startup | 4, and 8 more for the planted faults | default | 54 s |
| cmp_offset | 30 (tt) and 4 | default | 40 s |
| sha_loop, mdac_loop | 4, 4 | default | 8 and 3 s |

Every run took at most half of its time-out, the ramp at ss_cold (35 minutes of 80)
coming closest. The power bench runs the logic as kit cells, whose charge tolerance
makes it about twice as slow as before (failure note 27).
