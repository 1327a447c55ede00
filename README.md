# KISTRA

KISTRA is a 1 V threshold comparator IP on SKY130 for the photodetector channel of a wearable near-infrared brain oximeter. It compares its input with one of 16 taps of a 48-segment resistor string across the supply, chosen by a 4-bit code, so the threshold runs from VDD/48 to VDD/3. Its input stage is a DTMOS pair of pfet_01v8 devices, each with its well tied to its own gate, which keeps the input range open from 0 V to VDD − 0.55 V at 0.95 V on slow, cold transistors. A beta-multiplier reference biases the core, a cross-coupled stage sets the hysteresis and a push-pull stage drives the output. The IP runs from 0.95 to 1.1 V over 0 to 70 C.

## 1 Block diagram

The diagram shows the five analog blocks and the decoder.

```
             vdd ─┬───────────────┬─────────────────────────────────────┐
                  │               │                                     │
            ┌─────┴─────┐   ┌─────┴───────┐  vbp   ┌────────────────────┴──────────────┐
  code[3:0]─┤ decoder   │   │ bias        ├───────►│ core                              │
            │ sky130_hd │   │ beta mult.  │        │ tail, DTMOS pair, shifted loads   │
            └─────┬─────┘   └─────────────┘        │ hysteresis stage, push-pull ──────┼──► out
                  │ sel[15:0]                      │                                   │
            ┌─────┴──────────────┐  vref (inn)     │                                   │
            │ ladder 48 x R      ├────────────────►│ inn                               │
            │ taps 1..16, lvt sw │                 │ inp ◄─────────────────────────────┼─── vin
            └────────────────────┘                 └───────────────────────────────────┘
```

The drawn core (`kistra_core`: the preamp on the left, the hysteresis stage on the right and the output stage beside its top) is shown below, drawn by `$PYTHON_EXE scripts/plot_layout.py build/layout/kistra_core.gds doc/figures/layout.png` after `make layout`. It measures 139.5 by 83.0 um and passes Magic's and KLayout's DRC and netgen's LVS in `signoff run signoff/kistra_core.toml`.

![Layout of the drawn core](doc/figures/layout.png)

The ports of the top cell `kistra` are listed below.

| Port      | Direction | Function |
|-----------|-----------|----------|
| vdd       | supply    | 0.95 to 1.1 V |
| vss       | supply    | ground |
| vin       | input     | signal, 0 V to VDD − 0.55 V |
| code[3:0] | input     | threshold tap `code + 1`, CMOS levels from vdd |
| out       | output    | high when vin is above the selected tap |

## 2 Results

The table gives each row of the specification with its worst figure over the corners tt (1.0 V, 27 C), ss_cold (0.95 V, 0 C) and ff_hot (1.1 V, 70 C). Every figure comes from `signoff run signoff/kistra.toml` of this revision, except the input range, which `signoff run signoff/kistra_core.toml` also holds with the same figure. In both runs the core (preamp, hysteresis stage, output stage) is its extracted layout with its wiring capacitance, and the reference, the ladder and the decoder are schematics with estimated wire loads at the top level. The Netlist column says so for each row. The offset and the other mismatch rows also ran on the extracted core. signoff's own table words each row as met "on the schematic". The run folders' `cells.spice` hold the core's extracted netlist, and signoff notes that the reference, ladder, decoder and inverter load are simulated from SPICE netlists with no layout extracted. No figure comes from a model yet. Every trip point behind a figure is static, and each bench repeats its last approach at half the rate and fails when the two differ by more than 0.2 mV.

| Row | Limit | Figure | Where | Netlist |
|-----|-------|--------|-------|---------|
| Supply current, code 8, 1.0 V, 27 C | at most 3 uA | 2.26 uA | tt | extracted core |
| Supply current (stretch) | at most 1.5 uA | 2.26 uA, missed | tt | extracted core |
| Trip point from ideal tap, all codes | at most 30 mV | 6.0 mV | tt | extracted core |
| Wrong decisions at codes 0, 8, 15, 30 mV beyond the tap | 0 | 0 | every corner, 0.95 and 1.1 V | extracted core |
| VDD less the top of the input range | at most 0.55 V | 0.24 V | ss_cold, 0.95 V | extracted core |
| VDD less the top of the input range (stretch) | at most 0.45 V | 0.24 V | ss_cold, 0.95 V | extracted core |
| Propagation delay, 10 mV beyond the static trip points | at most 5 us | 4.10 us | ss_cold | extracted core |
| Hysteresis | 4 to 20 mV | 9.81 to 15.75 mV | ss_cold to ff_hot | extracted core |
| Input current per input, 70 C | at most 10 nA | 0.18 nA (2.83 nA on the schematic) | ss_cold at 70 C | extracted core |
| Offset, 3 sigma of 30 samples | within ±15 mV | −8.59 to 7.50 mV | tt | extracted core |
| Reference settling after power-up | at most 50 us | 12.1 us | ss_cold | extracted core, schematic reference |
| Reference peak to peak after a 5 % supply step | at most 1 % | 0.69 % | ss_cold | extracted core, schematic reference |
| Model trip point against extracted transistors | at most 3 mV | not measured | | |
| Decoder logic bench and reset test | 0 failures | not measured | | |
| Decoder flow, routing and slack | clean, slack ≥ 0 | not measured | | |

The delay bench steps 10 mV beyond each static trip point twice, once from 30 mV beyond the other trip point and once from the end of the input range, and the figure is the slower. Five rows of the project's own are met in the same run, on the extracted core. The lower edge of the input range lies at or below −0.13 V at 0.95 V on every corner. Over 30 fixed-seed samples at each of tt, ss_cold and ff_hot every sample's hysteresis lies between 7.92 and 16.69 mV, and the mean ± 3 sigma within 6.62 to 17.51 mV. Over 30 samples at ss_cold the slowest delay is 4.983 us, which holds the 5 us row by 17 ns and leaves about 1 % of parts above 5 us (KISTRA design review, finding 27), and over 30 samples at tt the supply current's mean + 3 sigma is 2.66 uA. On fast, hot transistors the input range reaches 0.12 V above VDD, so the headroom figure reads −0.12 V at ff_hot. The extracted input current rests on a kit model that gives the junction along a gate edge no current, so the schematic's 2.83 nA is the bound to trust. Section 3.8 of the KISTRA design notes gives every row on the schematic beside its extracted figure, and the core's wiring capacitance.

The curves below come from the same run, drawn by `scripts/plot_figures.py`. The trip points sit about 6 mV either side of each ideal tap at tt.

![Trip point error](doc/figures/transfer_error.png)

![Hysteresis](doc/figures/hysteresis.png)

Items not met or not built yet are listed in `signoff/pending`, which CI prints. The design and its characterisation runs are described in the KISTRA design notes, and the review cases with their tests in the KISTRA design review, both in doc/.

## 3 Use

The project needs the `signoff` command, which is installed on the build machine and runs every bench at each corner. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows stand in the pending list, the last line reads SIGNOFF OPEN.

```
make sim          # transfer bench at tt, trip point of each code against its ideal tap
make layout       # drawn core from layout/*.tcl into build/layout
make check        # tests of the measurement scripts, then signoff run on each configuration
```

`make layout` draws the core from the Magic Tcl scripts in `layout/` into `build/layout`. `.ci/run` installs what it needs and runs `make check`, which builds the netlists, the decoder and the layout, runs the tests and then `signoff run` on `signoff/kistra_core.toml` (the drawn core alone, with DRC, LVS and its input-range row) and on `signoff/kistra.toml` (every row, with the extracted core). `make dtmos`, `make latch`, `make preamp`, `make headroom`, `make offset-300` and `make crossings` run the characterisation described in section 3 of the KISTRA design notes, outside CI. `scripts/plot_figures.py` redraws the curves from a sign-off run and needs matplotlib from PyPI, which CI does not install.

The tools used are ngspice 45, xschem, Magic, netgen, KLayout, Yosys with read_slang, Tcl 8.6 with tcltest, and the sky130A kit under `$PDK_ROOT`. `scripts/plot_layout.py` needs the klayout Python module that `$PYTHON_EXE` carries.
