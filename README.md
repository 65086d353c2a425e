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
row names one. That run took 45 minutes (2687 s) on 8 cores.

| Row | Limit | Result | Status |
|---|---|---|---|
| `ramp_tt`: 64-sample ramp, worst code error at tt | <= 1 LSB | 1 LSB | met on the schematic |
| `ramp`: the same at every corner | <= 1 LSB | 2 LSB (ss_cold), 1 LSB at the other corners | missed, pending |
| `settle`: S&H error at +91 ns, 143 mV step | <= 4 mV | 0.11 mV (ss_cold) | met on the schematic |
| `gain_mismatch`: channel gain mismatch, mean + 3 sigma, 30 samples at tt | +-1.0 % | 0.43 % | met on the schematic |
| `wake`: enable to first good code, codes 1 and 55 | <= 1000 ns | 538 to 544 ns at seven points, no figure at ss_cold with code 55 (a valid code 2 LSB off) | missed, pending |
| `wake_fast` (stretch) | <= 500 ns | 538 to 544 ns at seven points, no figure at ss_cold with code 55 (a valid code 2 LSB off)F | missed, gates nothing |
| `pdown`: power-down current at ff_hot | <= 5 uA | 0.22 uA | met |
| `power`: 11 MS/s, 500 kHz full-scale sine, tt | <= 3.0 mW | 1.30 mW | met |
| `sha_pm`, `sha_cm_pm`: S&H loop phase margin, DM and CM | >= 60, >= 45 deg | 71.8, 84.9 deg | met |
| `mdac_pm`, `mdac_cm_pm`: MDAC loop phase margin, DM and CM | >= 60, >= 45 deg | 81.3, 81.0 deg | met |
| `bias_start`: enable to every bias current within 2 % | <= 1000 ns | 137 ns (ss_cold) | met |
| `bias_ramp`: current after a slow supply ramp over current after enable | 0.98 to 1.02 | 1.00 | met |
| `sha_ota_offset` (own row), 3 sigma, 30 samples at tt | <= 3 mV | 2.63 mV | met |
| `mdac_ota_offset` (own row), 3 sigma, 30 samples at tt | <= 5 mV | 3.63 mV | met |
| `comparator_offset` (own row), 3 sigma, 30 samples at tt | <= 12 mV | 10.3 mV | met |
| `clkgen_margin` (own row), late events to the next edge, 49 to 51 % duty | >= 45.45 ns | 67.4 ns (ss_cold, 51 % duty) | met |
| `clkgen_order` (own row), event order at both edges | 1 | 1 | met |
| model, logic bench, reset test and flow rows | | not built | pending |

The planted fault `no_bias_startup` is caught, since it fails `bias_start`. The settle
bench prints the OTA output common mode minus tap 16, which is 1.5 to 3.2 mV over the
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

The whole `signoff run` took 45 minutes (2687 s) on 8 cores in the run of section 3. The table
gives the time of one run of each bench at ss_hot (the mismatch benches at tt, the power
benches at their own corner), taken from the write times of each run's deck and log in
that run. ngspice runs on one thread, but eight runs share the machine, so these times
are longer than on an idle machine.

| Bench | Runs in the whole sign-off | Time of one run |
|---|---|---|
| ramp | 4 | 1635 s (1728 s at tt, 1899 s at ss_cold) |
| wake | 8 | 512 s |
| power | 1 (tt) | 486 s |
| settle | 4 | 226 s |
| clkgen | 12 | 169 s |
| gain | 30 (tt) | 141 s |
| pdown | 1 (ff_hot) | 81 s |
| startup | 4, and 4 more for the planted fault | 60 s |
| cmp_offset | 30 (tt) | 30 s |
| sha_loop, mdac_loop, ota_offset | 4, 4, 30 | about 1 s |

About half of a ramp or wake run goes to the time steps that the co-simulated logic
forces. The first 1.5 us of the ramp deck took 300 s with the logic and 130 s without it
(7318 against 2759 time points, one run each on an otherwise busy machine). Longer bridge
delays, slower output edges, a 10 ns print step and a Verilator build of the same RTL made
no difference. The ramp's time-out is 60 minutes, and bringing its run to half of that is still open.
