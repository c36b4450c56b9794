# Rampf

Rampf is a fully differential third-order switched-capacitor channel-select filter for the zero-IF baseband of a narrowband cellular receiver. It samples at 2 MHz, has its -3 dB point at 100 kHz and follows a transitional Gaussian-to-6 dB response, so its group delay is nearly flat across the channel. A backward-Euler lossy integrator (A1) is followed by one Fleischer-Laker biquad (A2 and A3). All three op-amps are one cell, a two-stage Miller amplifier with a switched-capacitor CMFB on each stage, chopped at 1 MHz at its input and at its first-stage output. A transistor-level generator makes the switch phases from the 2 MHz clock, and a bias block mirrors a 10 uA reference to the op-amps and makes the common-mode level VCM = VDD/3. The process is IHP SG13G2 with sg13_lv devices at 1.2 V, over 1.08 to 1.32 V and -40 to 85 C. It is ported from a published 1 V, 0.35 um chopper-stabilised cascade (O. Hashemipour and P. Goravanchi, A Very Low Voltage 9th Order Linear Phase Baseband Switched Capacitor Filter).

```
            +-----------+      +------------------------+
 inp/inn -->| section 1 |----->| section 2 (biquad)     |--> outp/outn (2 pF per side)
  1 kOhm    | A1, BE    | v1   | A2 -> v2 -> A3         |
            +-----------+      +------------------------+
                 ^  phases, chopper, init    ^
 clk ---->[ clockgen ]---------+-------------+
 rst_n -->[          ]
 iref --->[ bias ]---- ibias1..3, vcm -------+
```

## Results

The figures below were printed by the .ci/run of commit 5aa0b55 on a clean clone (SIGNOFF PASS for the filter and for the drawn op-amp, 126.5 CPU minutes, 20.6 minutes on 8 cores). Every bench that places the op-amp simulates its capacitance extraction (with the drawn fingers merged back into multi-finger devices), and the other four cells are schematics, because only rampf_opamp is drawn. signoff labels these figures schematic for that reason. switch_ron places no op-amp, and its figure is schematic. The model's figures come from the real-number model with op-amp parameters measured at the same corner.

| Row | Limit | Typical | Slow | Fast | Netlist | Status |
|---|---|---|---|---|---|---|
| Passband gain, 100 kHz against 20 kHz | -3.5 to -2.5 dB | -3.02 dB | -3.00 dB | -3.07 dB | extracted op-amp | met |
| THD, 0.5 Vpp at 20 kHz | at most -50 dB | -62.3 dB | -63.5 dB | -61.4 dB | extracted op-amp | met |
| Supply power | at most 1.0 mW | 0.61 mW | | | extracted op-amp | met |
| Start-up | at most 10 us | 3.25 us | 3.76 us | 2.75 us | extracted op-amp | met |
| Output offset, mean and 3 sigma, ten seeds | within 2 mV | -1.06 to 0.28 mV | -1.40 to 0.61 mV | -1.06 to 0.43 mV | extracted op-amp | met |
| Op-amp DC gain, worst of 12 cases | at least 60 dB | 66.3 dB | 66.6 dB | 65.5 dB | extracted op-amp | met |
| Op-amp phase margin | at least 60 deg | 71.8 deg | 78.9 deg | 66.8 deg | extracted op-amp | met |
| CMFB phase margin | at least 60 deg | 96.7 deg | 89.9 deg | 96.9 deg | extracted op-amp | met |
| Op-amp settling, 0.4 V step | at most 200 ns | | 159 ns | | extracted op-amp | met |
| Model gain at 100 kHz less the transistors' | within 0.3 dB | -0.04 dB | 0.14 dB | -0.25 dB | model and extracted op-amp | met |
| Group delay variation up to 80 kHz | below 1 us (stretch) | 0.40 us | 0.40 us | 0.40 us | model | met |
| Attenuation at 400 kHz against 20 kHz | shown (stretch) | 26.4 dB | 26.4 dB | 26.4 dB | model | printed |
| Output noise, 1 to 100 kHz (estimate) | below 250 uVrms (stretch) | 156 uVrms | 133 uVrms | 180 uVrms | extracted op-amp | met |
| Switch on-resistance | shown (stretch) | | 3.48 kOhm | | schematic | printed |
| Sequencer testbench failures | none | 0 | | | RTL and model | met |
| Sequencer flow: routing violations, setup and hold slack | none, at least 0 ns | 0, 148.7 ns, 0.20 ns | | | stock flow, slow and fast Liberty | met |
| Drawn op-amp: DC gain, DRC, LVS | at least 60 dB | 66.4 dB | 66.8 dB | 65.6 dB | extracted | pass |

Three planted faults of the filter's configuration (A3's bias mirror, A3's integrating capacitor at ten times its units, the chopper divider without its reset value) and the layout fault of the drawn op-amp are each caught in the same run. The datasheet (doc/datasheet.rst) gives the ports, the operating conditions and the main curves. The CPU time of each item and the stop counts of the whole-filter runs are in the design notes (Runs and CPU time). One project budget is open in signoff/pending: a filter_tone run takes 13.2 to 15.8 CPU minutes against the 10 minutes budgeted for a whole-filter run.

## Use

The main job runs the whole filter at the typical corner and prints its gain, THD and power:

    make tone

The tests (the Python tests, the op-amp layout and its extraction, then the whole sign-off run of both configurations) are run by:

    make test

`make layout` writes build/gds/rampf_opamp.gds, `make extract` its capacitance extraction, and `make plot` the picture in doc/. `make sim-BENCH` runs one bench at one corner (`CORNER=slow`, default tt), for example `make sim-opamp_loop`. `make model` builds the real-number model under Verilator, `make logic` runs the sequencer's testbench in Icarus, and `make flow` takes the sequencer through the stock OpenROAD flow. `make records` runs the long records on the model (THD against amplitude, and the response from 1 kHz to 1 MHz with group delay) into doc/, and `make plots RUN=FOLDER MODEL=doc/model_response.csv` draws the datasheet's curves from a sign-off run folder.

Both need `signoff`, the project's sign-off command, which runs the benches at the corners of signoff/rampf.limits.toml, checks the drawn op-amp (signoff/opamp.toml) and judges every figure against the specification. Only a run that ends in SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet stand in signoff/pending, with their reasons, and the run then ends in SIGNOFF OPEN. The Python packages are listed in requirements.txt. ngspice, KLayout, the IHP SG13G2 kit under PDK_ROOT, OpenROAD with its flow scripts under FLOW_HOME, and signoff are taken from the machine. .ci/run installs Verilator and Icarus Verilog from the distribution. Where the machine has newer builds of both earlier on the PATH, those are used, and the model and its testbench build with either.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One cell a file. The two capacitor networks are generated by `python3 -m rampf.network` |
| benches/ | ngspice decks and their post scripts |
| rampf/ | Transfer function, capacitor quantisation, charge equations, measurement code and the model's parameter reader |
| model/ | The real-number SystemVerilog model and its Verilator testbench |
| rtl/ | The sequencer RTL and its Icarus testbenches |
| flow/ | The script and settings that take the sequencer through the stock OpenROAD flow |
| tests/ | Python tests, with own inputs in tests/cases and typed-in published figures in tests/fixtures |
| layout/ | The op-amp layout script, the extraction reducer and the plot script |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| doc/ | Datasheet, porting note, design review, model, logic, layout, noise, crossings, runs and design failure notes |
