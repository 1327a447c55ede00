# KISTRA

KISTRA is a 1 V threshold comparator IP on SKY130 for the photodetector channel of a wearable near-infrared brain oximeter. It compares its input with one of 16 taps of a 48-segment resistor string across the supply, chosen by a 4-bit code, so the threshold runs from VDD/48 to VDD/3. Its input stage is a DTMOS pair of pfet_01v8 devices, each with its well tied to its own gate, which keeps the input range open from 0 V to VDD − 0.55 V at 0.95 V on slow, cold transistors. A current reference biases the core, a cross-coupled stage sets the hysteresis and a push-pull stage drives the output. An enable pin cuts every supply path, and a ready detector holds the output low until the IP can decide, so the output never reads high at power-up or on waking. The IP runs from 0.95 to 1.1 V over 0 to 70 C.

## 1 Block diagram

The diagram shows the five analog blocks, the enable switch with the ready detector, and the decoder.

```
              vdd ─┬──────────────────┬───────────────────────────────────┐
                   │                  │                                   │
                   │          ┌───────┴───────────┐  vdda  ┌────────────┐ │
   en ─────────────┼─────────►│ ready             ├───────►│ reference  │ │
                   │          │ enable switch     │◄───────┤ vbp, vbn   │ │
                   │          │ current detector  │ vbn    └─────┬──────┘ │
                   │          │ delay, out gate   ├──► ready     │ vbp    │
                   │          └───┬───────┬───────┘              │        │
             ┌─────┴─────┐   hold │       │ gate    ┌────────────┴────────┴─┐
   code[3:0]─┤ decoder   │        └───────┼────────►│ core (vdda)           │
             │ sky130_hd │                └────────►│ DTMOS pair, loads     │
             └─────┬─────┘                          │ latch with reset ─────┼──► out
                   │ sel[15:0]                      │                       │
             ┌─────┴──────────────┐  vref (inn)     │                       │
      en ───►│ ladder 48 x R      ├────────────────►│ inn                   │
             │ foot switch, taps  │                 │ inp ◄─────────────────┼─── vin
             └────────────────────┘                 └───────────────────────┘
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
| en        | input     | high enables, CMOS levels from vdd, and low cuts every supply path |
| out       | output    | high when vin is above the selected tap, and low while en or ready is low |
| ready     | output    | high once the IP can decide, low while en is low |

## 2 Results

The table gives each row of the specification with its worst figure over the corners tt (1.0 V, 27 C), ss_cold (0.95 V, 0 C) and ff_hot (1.1 V, 70 C), and the netlist or model that gave it. Every figure comes from the benches of `signoff/kistra.toml`, run through `signoff` at this revision. Extracted means the drawn core (preamp, hysteresis stage, output stage) as its extracted layout, with the reference, the ladder and the decoder as schematics with estimated wire loads. Schematic means every block from its schematic, and model means the real-number model with the parameters fitted at that corner. The KISTRA datasheet in doc/ gives the minimum, typical and maximum of each figure over the corners with its bench, and the curves. signoff's own table words each row as met "on the schematic", which is wrong for the core (KISTRA datasheet, section 9).

| Row | Limit | Figure | Where | Netlist |
|-----|-------|--------|-------|---------|
| Supply current, code 8, 1.0 V, 27 C | at most 3 uA | 2.14 uA | tt | extracted |
| Supply current (stretch) | at most 1.5 uA | 2.14 uA, missed | tt | extracted |
| Trip point from ideal tap, all codes | at most 30 mV | 6.08 mV | tt | extracted |
| Wrong decisions at codes 0, 8, 15, 30 mV beyond the tap | 0 | 0 | every corner, 0.95 and 1.1 V | extracted |
| VDD less the top of the input range | at most 0.55 V | 0.24 V | ss_cold, 0.95 V | extracted |
| VDD less the top of the input range (stretch) | at most 0.45 V | 0.24 V | ss_cold, 0.95 V | extracted |
| Propagation delay, 10 mV beyond the static trip points, core with `inn` through 100 kOhm | at most 5 us | 4.04 us | ss_cold | extracted |
| Hysteresis | 4 to 20 mV | 9.86 to 15.86 mV | ss_cold to ff_hot | extracted |
| Input current per input, 70 C | at most 10 nA | 0.16 nA (2.49 nA on the schematic) | ss_cold at 70 C | extracted, schematic |
| Offset, 3 sigma of 30 samples | within ±15 mV | −12.28 to 13.79 mV | tt | extracted |
| Reference settling after power-up | at most 50 us | 46.8 us | ss_cold | extracted |
| Reference peak to peak after a 5 % supply step | at most 1 % | 0.98 % | ss_cold | extracted |
| Model trip point against the transistors, codes 0, 8, 15 | at most 3 mV | 0.105 mV | tt | model against extracted |
| Decoder self-checking bench, Icarus and Verilator | 0 failures | 0 | | model and RTL |
| Decoder power-up test, Icarus | 0 unknown outputs | 0 | | model and RTL |
| Decoder flow, routing and DRC violations | 0 | 0 | | stock OpenROAD flow |
| Decoder flow, worst setup slack | at least 0 ns | 5.372 ns | kit's ss, −40 C, 1.28 V Liberty | stock OpenROAD flow |
| Decoder flow, worst hold slack | at least 0 ns | 0.778 ns | kit's ff, −40 C, 1.95 V Liberty | stock OpenROAD flow |

The project's own rows for the enable pin, the ready output and the supply at every corner are given in the next table, from the same run.

| Row | Limit | Figure | Where | Netlist |
|-----|-------|--------|-------|---------|
| Supply current, code 8, each corner | at most 3 uA | 1.71, 2.14, 2.97 uA | ss_cold, tt, ff_hot | extracted |
| Supply current with en low | at most 10 nA | 0.11, 0.13, 1.30 nA | ss_cold, tt, ff_hot | extracted |
| en to the first decision, 30 mV above the code 8 tap | at most 50 us | 23.6, 8.96, 4.97 us | ss_cold, tt, ff_hot | extracted |
| en to the first decision, 30 samples | at most 50 us | 25.9 us | ss_cold | extracted |
| en to ready | | 28.7, 13.8, 9.26 us | ss_cold, tt, ff_hot | extracted |
| Wrong out once ready is high | 0 | 0 | every corner | extracted |
| out at power-up and on en rising, vin below the tap | at most 10 % of VDD | 5.83 % | ff_hot | extracted |
| Ready leaf running current | at most 50 nA | 47.7 nA | ff_hot | extracted |
| Propagation delay, 30 samples, core with `inn` through 100 kOhm | at most 5 us | 4.65 us | ss_cold | extracted |

The delay bench steps 10 mV beyond each static trip point twice, once from 30 mV beyond the other trip point and once from the end of the input range, and the figure is the slower. The project's own rows run in the same configuration. The lower edge of the input range lies at or below −0.12 V at 0.95 V on every corner. Over 30 fixed-seed samples at each corner every sample's hysteresis lies between 6.42 and 17.43 mV, and the mean ± 3 sigma within 5.47 to 19.59 mV, and over 30 samples at tt the supply current's mean + 3 sigma is 2.68 uA (extracted). Over 30 samples at ss_cold the slowest delay of the core, with `inn` driven through 100 kOhm, is 4.65 us, which meets the project's own 5 us row but not its aim of 4.5 us. The specification's delay runs from `vin` crossing the static trip point, and the bench reads it from the midpoint of the 1 us edge, which comes earlier. In the IP, where `inn` is the string's tap, a step from 0 V at code 15 couples into the tap through the `inn` wells, and fails 4.04 us with nominal devices and the 5 us of the project's own row in some of 30 samples at ss_cold. With vin at 0.05 V, below the code 8 tap, out stays under 6 % of the supply on supply ramps of 10 us and 1 ms from 0 V and on en rising, and out has decided 4.3 to 5.1 us before ready rises. The model's hysteresis and delay agree with the core's within 0.068 mV and 2.9 % at every corner, at a common mode and at overdrives that its fit leaves out, near steps and steps from the end of the input range alike. The flow times the kit's sky130_fd_sc_hd Liberty, which starts at 1.28 V, so its slack is at the kit's corners, and operation at 0.95 V is shown by the transistor benches, which simulate the synthesised decoder from the IP's own supply.

The curves below are drawn by `make figures` (KISTRA datasheet, section 5). The trip points sit 5.87 to 6.08 mV either side of each ideal tap at tt, and the model lies on them within 0.11 mV.

![Trip point error](doc/figures/trip_point_error.png)

![Delay against overdrive](doc/figures/delay_overdrive.png)

Items not met are listed in `signoff/pending`, which CI prints. The design and its characterisation runs are described in the KISTRA design notes, the review cases with their tests in the KISTRA design review, and the IP for its users in the KISTRA datasheet, all in doc/.

## 3 Use

The project needs the `signoff` command, which is installed on the build machine and runs every bench at each corner. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows stand in the pending list, the last line reads SIGNOFF OPEN.

```
make sim          # transfer bench at tt, trip point of each code against its ideal tap
make layout       # drawn core from layout/*.tcl into build/layout
make logic        # decoder and model bench in Icarus and Verilator, power-up test in Icarus
make flow         # decoder through the stock OpenROAD flow into build/flow
make records      # model records at every code and overdrive, each corner, into build/records
make figures      # datasheet curves into doc/figures, after make records
make check        # tests of the measurement scripts, then signoff run on each configuration
```

`.ci/run` installs what it needs and runs `make check`, which builds the netlists, the decoder and the layout, runs the tests and then `signoff run` on `signoff/kistra_core.toml` (the drawn core alone, with DRC, LVS and its input-range row) and on `signoff/kistra.toml` (every row, with the extracted core, the model, the logic bench and the flow). `make records` and `make figures` read the run folders of a sign-off run (`build/signoff/kistra/spec`), and `make figures` needs matplotlib from PyPI, which CI does not install. `make dtmos`, `make latch`, `make preamp`, `make headroom`, `make offset-300` and `make crossings` run the characterisation described in section 3 of the KISTRA design notes, outside CI.

The tools used are ngspice 45, xschem, Magic, netgen, KLayout, Yosys with read_slang, Icarus Verilog 13, Verilator 5, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Tcl 8.6 with tcltest, and the sky130A kit under `$PDK_ROOT`. `scripts/plot_layout.py` needs the klayout Python module that `$PYTHON_EXE` carries.
