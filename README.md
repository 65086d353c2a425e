# rigpipe6

rigpipe6 is a 6-bit, 11 MS/s two-channel pipeline ADC on SKY130 for the digital loop of a
multiphase buck controller. The controller runs it in bursts and powers it down between them,
so wake-up time and off current matter as much as resolution. One double-sampled,
bottom-plate, fully differential S&H serves both channels, and a shared full-rate
bottom-plate switch sets every sampling instant, so the channels are insensitive to timing
skew. A 4-bit RSD flash, a double-sampled gain-of-8 MDAC and a 3-bit flash follow, and the
RSD correction is synthesisable SystemVerilog.

This release is the first cut of the whole converter in transistors at the typical corner.
Every analog block is a schematic. Nothing is drawn yet.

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

RESULTS_TABLE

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
| `tools/` | schematic drafting aid and the gate-netlist converter |
| `doc/` | design review table and design notes |
