# rigpipe6

rigpipe6 is a 6-bit, 11 MS/s two-channel pipeline ADC on SKY130 for the digital loop of a
multiphase buck controller. The controller runs it in bursts and powers it down between them,
so wake-up time and off current matter as much as resolution. One double-sampled,
bottom-plate, fully differential S&H serves both channels, and a shared full-rate
bottom-plate switch sets every sampling instant, so the channels are insensitive to timing
skew. A 4-bit RSD flash, a double-sampled gain-of-8 MDAC and a 3-bit flash follow, and the
RSD correction is synthesisable SystemVerilog.

This release is the whole converter in transistors, with its codes within 1 LSB on the
ramp at the typical corner. Every analog block is a schematic and nothing is drawn yet.
At ss_cold the ramp still misses by 2 LSB and one wake-up case misses, so those rows stay
open (section 3).

## 1. Block diagram

```
 vinp/vinn --> [S&H: sha_core + sha_ota] --shp/shn--> [stage-1 flash, 14 comparators] --c1..c14--+--> [rsd_logic] --> code[5:0], code_ch, valid
                                              |                                                 |
                                              +--> [MDAC: 2 x mdac_bank + mdac_ota] --resp/resn--> [stage-2 flash, 7] --s1..s7--+
 vrefp/vrefn --> [ladder, 32 x res_high_po] --> taps t1..t31, vrp/vrn to the DAC
 clk, en ------> [clkgen] --> phases, boosted phases, comparator clock, clk_dig, ch, run
 en -----------> [bias] --> OTA bias currents, vsum, rdy
```

## 2. Ports

The top cell `adc_top` (`spice/adc_top.sp`) has the following ports.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `vinp`, `vinn` | analog in | differential input around 0.9 V, 1 V full scale differential |
| `vrefp`, `vrefn` | analog in | 1.15 V and 0.65 V |
| `vcm` | analog in | input common mode, 0.9 V (no block draws from it) |
| `clk` | in | 5.5 MHz, 50 % duty, one sample on each edge |
| `en` | in | high to convert, low for power-down |
| `code5` .. `code0`, `code_ch`, `valid` | out | corrected code, its channel (1 for channel A), code valid |

## 3. Results

All figures below come from the whole `signoff run signoff/rigpipe6.toml` that `.ci/run`
made on a clean clone of this release, with an empty HOME, on 2026-12-23 (schematic
netlists, no layout, kit models at the four locked corners). Each figure is copied from
that run's `build/signoff/rigpipe6/spec/values.csv`. The worst corner is given unless the
row names one. That run took CI_MINUTES minutes on 8 cores.

| Row | Limit | Result | Status |
|---|---|---|---|
| `ramp_tt`: 64-sample ramp, worst code error at tt | <= 1 LSB | RAMP_TT LSB | met on the schematic |
| `ramp`: the same at every corner | <= 1 LSB | RAMP_ALL | missed, pending |
| `settle`: S&H error at +91 ns, 143 mV step | <= 4 mV | SETTLE | met on the schematic |
| `gain_mismatch`: channel gain mismatch, mean + 3 sigma, 30 samples at tt | +-1.0 % | GAIN | met on the schematic |
| `wake`: enable to first good code, codes 1 and 55 | <= 1000 ns | WAKE | missed, pending |
| `wake_fast` (stretch) | <= 500 ns | WAKEF | missed, gates nothing |
| `pdown`: power-down current at ff_hot | <= 5 uA | PDOWN | met |
| `power`: 11 MS/s, 500 kHz full-scale sine, tt | <= 3.0 mW | POWER | met |
| `sha_pm`, `sha_cm_pm`: S&H loop phase margin, DM and CM | >= 60, >= 45 deg | SHAPM | met |
| `mdac_pm`, `mdac_cm_pm`: MDAC loop phase margin, DM and CM | >= 60, >= 45 deg | MDACPM | met |
| `bias_start`: enable to every bias current within 2 % | <= 1000 ns | BIASSTART | met |
| `bias_ramp`: current after a slow supply ramp over current after enable | 0.98 to 1.02 | BIASRAMP | met |
| `sha_ota_offset` (own row), 3 sigma, 30 samples at tt | <= 3 mV | SHAOFF | met |
| `mdac_ota_offset` (own row), 3 sigma, 30 samples at tt | <= 5 mV | MDACOFF | met |
| `comparator_offset` (own row), 3 sigma, 30 samples at tt | <= 12 mV | CMPOFF | met |
| `clkgen_margin` (own row), late events to the next edge, 49 to 51 % duty | >= 45.45 ns | CLKMARGIN | met |
| `clkgen_order` (own row), event order at both edges | 1 | CLKORDER | met |
| model, logic bench, reset test and flow rows | | not built | pending |

The planted fault `no_bias_startup` is caught, since it fails `bias_start`. The settle
bench prints the OTA output common mode minus tap 16, which is CMERR mV over the
corners. At ss_cold the OTA input reset between holds is too short to conduct, so the
kickback of the stage-1 flash still reaches the next hold there and the ramp misses by
2 LSB. One wake-up case at ss_cold misses because the OTAs push their start-up current
into tap 16 while the CMFB is held. Both cases are in the design review table
(`doc/design_review.rst`, cases 20 and 21). `doc/failures.rst` records every design
failure with its cause and fix, and `doc/leakage.rst` gives the power-down current of
each block.

## 4. Using it

The project needs the `signoff` command installed on this machine, together with ngspice,
xschem, Icarus Verilog, Yosys and the sky130A PDK under `PDK_ROOT`. `signoff` is the project's
sign-off: only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means
that every failing item is on the list in `signoff/pending`, which `make test` prints.

| Command | What it does |
|---|---|
| `make` | builds every netlist and runs the whole converter at typical, then prints each ramp code and its error |
| `make test` | builds everything, runs the project's own tests and the whole `signoff run` |

Both start from a fresh clone. `.ci/run` installs the packages that the checks use and calls
`make test`.

## 5. Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: sha_core, sha_ota, mdac_bank, mdac_ota, comparator, ladder, bias, clkgen |
| `spice/` | levels above the leaves: S&H, MDAC, both flashes, analog core, top cells |
| `rtl/` | correction logic and its co-simulation wrapper |
| `flow/` | Yosys script that maps the logic to sky130_fd_sc_hd |
| `benches/` | ngspice testbenches and the script that turns their data into figures |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the figure script, planted faults |
| `tools/` | the gate-netlist converter |
| `doc/` | design review table and design notes |

## 6. Run times

The whole `signoff run` took 35 minutes on 8 cores (267 CPU minutes) in the run of
section 3. The table gives the time of one run of each bench at ss_hot (the mismatch
benches at tt, the power benches at their own corner), taken from the write times of
each run's deck and log in that run. ngspice runs on one thread, so the time of a run is
its CPU time.

| Bench | Runs in the whole sign-off | Time of one run |
|---|---|---|
| ramp | 4 | 1196 s |
| wake | 8 | 421 s |
| power | 1 (tt) | 418 s |
| settle | 4 | 173 s |
| clkgen | 12 | 154 s |
| gain | 30 (tt) | 111 s |
| pdown | 1 (ff_hot) | 76 s |
| startup | 4, and 4 more for the planted fault | 41 s |
| cmp_offset | 30 (tt) | 33 s |
| sha_loop, mdac_loop, ota_offset | 4, 4, 30 | about 1 s |
