# Lugvane

Lugvane is a die-to-die transmit and receive slice for chiplets on an organic package. One data lane carries 16 Gb/s NRZ (UI 62.5 ps) beside a forwarded 8 GHz clock, on ASAP7 low-threshold FinFETs at 0.70 V ±5% from -40 to 125 °C. The transmitter is a current-mode driver in the style of LVDS drivers, with a single current source per leg and a charge absorber on its bias node: a current comparator on the bias buffer's first stage drives two ping-pong capacitors that take turns soaking up the switch and gate charge, and an auxiliary-NMOS common-mode feedback holds the output at 350 mV. The receiver is a 100 ohm termination, a CML-to-CMOS clock buffer with a 6-bit deskew, and two trimmed StrongARM slicers, one on each clock edge.

Every leaf cell is an xschem schematic on the kit's nmos_lvt and pmos_lvt devices, with ideal resistors and capacitors that follow the corner's spread and 0.15 fF of wire load on every net, and the levels above them are hand-written SPICE. A controller in SystemVerilog (rtl/) serves eight lanes and the clock lane at 500 MHz on 32-bit words. It brings the link up step by step, calibrates the slicers, closes the duty loops, trains the deskew and the post tap, and aligns the words. A C++ model of driver, channel and receiver (model/) takes its parameters from short block runs at each corner, and the controller, Verilated once in `make`, trains on it. The lane bench then carries PRBS7 at 16 Gb/s from eight kit flops through the serialiser, the driver, the pads and the channel to the two slicers on the codes that the controller chose at that corner, compares every decision with the bit sent, and compares the model's eye with the transistors'. The transmitter ships as an IBIS file written from driver bench runs and an IBIS-AMI library of its two-tap FFE, and the lane bench compares the eye through that library with the transistors. The controller's layout and the datasheet come later, and stand open in signoff/pending.

## Block diagram

```
 2 GHz phases 0/90/180/270        8 GHz I                         8 GHz Q
        |                           |                               |
 8 x 2 Gb/s -> tx_mux4 x2 -> even, odd -> tx_mux2 main --+       dcc -> tx_mux2 (1010) -> drv_slice x4
                                          tx_mux2 post --+            |                     |
                             dcc, duty_det               |          drv_bias, absorber, drv_term
                               drv_slice x4 main, x1 post <- drv_bias, absorber            |
                                     | drv_term                                  pads, clock channel, pads
                          pads, data channel, pads                                         |
                                     |                                 rx_term -> cml2cmos -> deskew
                                     v                                                      | ck, ckb
                                  rx_term -> sa_slicer (ck), sa_slicer (ckb) -> dout_even, dout_odd
```

## Results

Every figure below comes from one run, `.ci/run` in a fresh clone of commit eef7d54 with an empty HOME, called *CI eef7d54* below. The transistor figures come from the schematic netlists (no layout exists on ASAP7 here), the model figures from the C++ model with its parameters from that run's own characterisation at each corner, and the AMI figures from the AMI library driven by the committed IBIS file on the model's channel. The sign-off ended in SIGNOFF OPEN, with every failing item on signoff/pending: the flow rows, which are not built, the deskew's smallest step at ss (row rxclk_monotonic, -0.011 ps, the carry into code 48), and the absorber against a frozen capacitor at ss (row absorber_toggling, -0.038). Both planted circuit faults were caught. The whole CI run took 3213 s of wall time on 8 cores, of which the faults check took 814 s after the sign-off's rows.

Rows of the specification. The model and AMI columns give their own figures for the rows that they compute, at tt, ss and ff.

| Row | Limit | tt | ss | ff | Model tt, ss, ff | AMI tt, ss, ff | Run |
|---|---|---|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s through pads and channel, trained codes | 0 | 0 | 0 | 0 | | | CI eef7d54, lane bench |
| bits compared after 50 bits of settling | at least 127 | 127 | 127 | 127 | | | CI eef7d54, lane bench |
| eye height at the slicer input | at least 60 mV at ss | 136.3 | 88.4 | 177.3 | 131.3, 92.3, 171.6 | 124.6, 81.2, 160.7 | CI eef7d54, lane bench |
| eye width at the slicer input | at least 0.5 UI at ss | 0.906 | 0.859 | 0.922 | 0.922, 0.953, 0.922 | 0.922, 0.953, 0.906 | CI eef7d54, lane bench |
| model eye against the transistor eye, height and width | within 20% | 3.68%, 1.77% | 4.45%, 10.94% | 3.25%, 0.0% | | | CI eef7d54, lane bench |
| AMI eye against the transistor eye, height and width | within 20% | 8.55%, 1.77% | 8.19%, 10.94% | 9.39%, 1.74% | | | CI eef7d54, lane bench |
| estimated error ratio, 0.5 mV rms noise and 1 ps rms jitter | at most 1e-12 | | | | below 1e-40 (the estimate's floor) at every corner | | CI eef7d54, model bench |
| energy per bit, both lanes, transmit and receive | at most 1.2 pJ (0.8 stretch) at tt | 0.359 | 0.303 | 0.418 | | | CI eef7d54, lane bench |
| channel loss at 8 GHz, line alone | 5.8 to 6.2 dB | 5.998 | | | 5.987 | | CI eef7d54, channel deck and model bench |
| pad and ESD capacitance | 118 to 122 fF | 120.0 | | | | | CI eef7d54, channel deck |
| absorber ratio, peak vb2 excursion on over off | at most 0.25 at ss | 0.195 | 0.174 | 0.200 | | | CI eef7d54, driver bench |
| output common mode from its tt value | at most 30 mV | 0 | 9.0 | 4.9 | | | CI eef7d54, driver bench |
| duty error at the final mux after correction | at most 3% | 1.39 | 0.86 | 1.06 | | | CI eef7d54, dcc bench |
| slicer offset after trim, 24 seeds | at most 10 mV at tt | 5.63 (19.2 before trim) | | | | | CI eef7d54, slicer bench |
| controller: failed cases, cases, impossible calibration flagged, unknown outputs after reset | 0, at least 6, 1, 0 | 0, 14, 1, 0 | | | on the tt model | | CI eef7d54, logic bench |
| controller through the flow: setup, hold, routing | | not built | | | | | |

Rows of the project's own design review

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| serialiser main and post errors over 128 bits, streams from kit flops | 0 | 0, 0 | 0, 0 | 0, 0 | CI eef7d54, mux bench |
| retiming margin, main and post captures | at least 25 ps at ss | 26.3, 31.5 | 26.8, 28.2 | 25.2, 33.4 | CI eef7d54, mux bench |
| residual at the slicer's inner inputs during calibration, real driver on the line | at most 10 mV | 5.75 | 4.67 | 6.77 | CI eef7d54, slicer_cal bench |
| decisions on a 10 mV input after calibration | 0 errors | 0 of 32 | 0 of 32 | 0 of 32 | CI eef7d54, slicer_cal bench |
| PMOS leg headroom | at least 200 mV at ss | 257.9 | 235.8 | 280.3 | CI eef7d54, driver bench |
| NMOS switch and tail headroom, full post tap | at least 250 mV at ff | 276.9 | 305.7 | 254.8 | CI eef7d54, driver bench |
| absorber against a frozen capacitor, frozen ratio less toggling ratio | above 0 | 0.024 | -0.038 (open) | 0.018 | CI eef7d54, driver bench |
| deskew range holds 93.75 to 156.25 ps, margin | at least 0 ps | 14.15 | 3.77 | 10.41 | CI eef7d54, rxclk bench |
| largest deskew step | at most 3 ps | 2.39 | 2.74 | 2.79 | CI eef7d54, rxclk bench |
| smallest deskew step | at least 0 ps | 0.60 | -0.011 (open) | 0.67 | CI eef7d54, rxclk bench |
| slicer clock duty error, worst code | at most 3.75 ps | 0.99 | 3.27 | 2.70 | CI eef7d54, rxclk bench |

At the instant where the trained slicers sample, the transistor eye is 118.4 mV high at tt, 76.0 mV at ss and 151.3 mV at ff, with 27.6 and 28.2 ps of timing margin before and after it at tt, 23.8 and 29.2 ps at ss, and 28.9 and 28.4 ps at ff (CI eef7d54, lane bench). The model samples 4.2 to 5.5 ps later than the transistor lane (model sample_offset_ps 4.39, 2.46 and 5.47 against the lane's 0.22, -1.99 and 0.01).

The absorber now has slow select edges that overlap and a stiffer replica for its reset level, and every driver bench run settles in its own transient, because the earlier start left a step on vb2 that decayed into the pattern (failure notes, Transmit driver). Toggling beats a frozen capacitor at tt and ff and loses at ss, where PRBS7 leaves nothing for a refresh to restore. The frozen ratios are 0.219, 0.136 and 0.218 (CI eef7d54, driver bench), and the twelve attempts are in doc/absorber.rst.

Driver wire loads. With cw_drv doubled to 0.3 fF on every net of the driver and its bias network, the lane still carries PRBS7 with 0 errors at every corner on the codes trained at those loads, and the ss eye shrinks from 88.4 to 83.7 mV and from 0.859 to 0.844 UI. Three rows miss at 0.3 fF: the absorber ratio at ss (0.258, because the reference with the switches held off improves while the on-case excursion stays at 8.4 mV), the absorber against a frozen capacitor at ff (the comparator never fires there, while at ss the doubled loads turn the row's margin positive), and rxclk_monotonic at ss as at 0.15 fF. Every figure at both loads is in doc/wire_loads.rst, from `make wire-loads` at commit 2e67685.

The transmitter's IBIS file gives a swing of 224.7, 156.1 and 272.2 mV into 50 ohm to 0.35 V at typ, min and max, with 20-80% edges of 7.75, 10.65 and 5.98 ps and a full post tap of 0.243, 0.227 and 0.250 of the main tap (`make ibis` at commit 2e67685, doc/ibis.rst). `make ibis-check` held them against CI eef7d54's own driver bench runs.

Block power in the lane at tt (CI eef7d54, lane bench): serialisers, correctors and final muxes of both lanes 0.32 mW, both drivers with bias and absorbers 5.08 mW, slicers 0.04 mW, receive clock path 0.30 mW. The driver launches 249 mV at tt against 260 mV planned and 177 mV at ss against 208 mV (CI eef7d54, driver bench); the ss shortfall is under Launch swing under plan in the failure notes.

Crossed corners (slow and cold, fast and hot at low supply, passives against transistors) are tabled in doc/crossed_corners.rst from `make crossed`, outside CI, which was not run again after the absorber's rework. The five crossings that missed stand in signoff/pending.

Each bench prints its own CPU minutes, its ngspice runs included. In CI eef7d54 they were these, besides the channel deck, which prints none, and the planted faults' reruns. Signoff spreads the benches over the cores, and the tests before it took 123 s.

| Bench | tt | ss | ff |
|---|---|---|---|
| lane | 21.5 | 20.5 | 22.3 |
| rxclk | 13.4 | 12.8 | 14.8 |
| driver | 10.9 | 12.3 | 12.9 |
| mux | 8.8 | 8.8 | 9.4 |
| dcc | 4.6 | 4.3 | 4.5 |
| slicer_cal | 3.5 | 3.6 | 3.4 |
| model | 2.4 | 2.3 | 2.5 |
| slicer | 3.4 | | |
| logic | 3.0 | | |

They add up to about 206 CPU minutes. The driver bench doubled from CI 6d1aac0, because every run now settles in its own transient and the IBIS runs were added.

![Eye at the slicer input at tt](doc/img/eye_tt.png)

The eye plot is drawn by scripts/plot_eye.py from the tt lane run of CI eef7d54, and the channel plot by scripts/plot_channel.py from its own AC run of the fitted channel ladder.

## Training

Every trim code of the lane comes from the controller running on the model at the lane bench's own corner, so no code is typed in. The lane bench first measures the blocks briefly (driver step, duty at three corrector codes, deskew delay at five codes, slicer offset at three trim codes) and writes them to model.params in its run folder, then runs `build/logic/ctrl_bench train` on that file, and builds the transistor lane with lane 0's codes. Lane 0 of the model carries no mismatch, as the transistor lane has none. The bring-up steps, registers and cause codes are in doc/controller.rst, the testbench in doc/logic_bench.rst, the model's equations in doc/model.rst and its parameter runs in doc/model_params.rst.

Codes that the controller chose on the model in CI eef7d54 (lane bench), which the transistor lane then ran on:

| Code | tt | ss | ff |
|---|---|---|---|
| duty corrector, data lane (0 to 31) | 15 | 16 | 13 |
| duty corrector, clock lane (0 to 31) | 15 | 16 | 13 |
| post tap (0 to 7) | 3 | 4 | 3 |
| deskew (0 to 63) | 26 | 19 | 29 |
| slicer trim, rising-edge slicer (0 to 63) | 32 | 31 | 33 |
| slicer trim, falling-edge slicer (0 to 63) | 32 | 34 | 33 |

benches/lane_trims.toml keeps only the source timing. The 2 GHz phases start 48 ps after the 8 GHz clocks, which puts the final mux's capture 60 ps after the ck0 phase at tt, where the serialiser is centred.

## IBIS-AMI views

A package team loads the transmitter from build/ibis/, which `make ami` fills with the AMI library (lugvane_tx.so, 64-bit Linux, built from ami/lugvane_tx.cpp with -O2 and -fPIC) beside copies of ibis/lugvane.ibs and ibis/lugvane_tx.ami. The IBIS file's component lugvane_tx has the differential pair outp and outn ([Diff Pin]), with typ, min and max taken from the driver bench at tt, ss and ff, V-I tables, rising and falling V-t waveforms into 50 ohm to 0.35 V, and an [Algorithmic Model] that names the library and the .ami file. The .ami file has two model-specific parameters: post_code (0 to 7, the code that training chose) and post_weight (the full post tap's current over the main tap's, per corner). The channel simulator reads the IBIS file for the analog driver, the .ami file for the parameters, and calls AMI_Init and AMI_GetWave in the library. doc/ibis.rst tells how the tables are made and what they leave out (the single-ended V-I slope includes the other pin's back termination), and doc/ami.rst gives the FFE and a pyibis-ami example.

## Use

    make          # netlists, the model and the Verilated controller
    make lane     # the whole lane at tt: model steps, training, transistor lane, comparison
    make test     # everything CI runs: unit tests, the whole sign-off and the IBIS check

`make lane` takes about 23 minutes on one core (the tt lane bench used 21.5 CPU minutes in CI eef7d54): about 2 minutes of block characterisation, under a minute of training, the model eye and the AMI eye, and the rest in the transistor lane. It builds the AMI library first, and exits non-zero if any of the lane's rows misses at tt.

Other targets: `make logic` builds the controller's testbench, `make ami` builds the AMI library into build/ibis/, `make ibis` rewrites ibis/ from driver bench runs at tt, ss and ff (about 15 minutes on three cores), `make ibis-check` holds the committed IBIS file against the last sign-off's driver bench, `make wire-loads` runs every bench at both driver wire loads and writes doc/wire_loads.rst (about an hour on 8 cores), `make model-params` writes tests/cases/model_tt.params (the logic bench's parameters) from the model bench's characterisation at tt, `make crossed` runs each block's shortest bench at the crossed corners and writes doc/crossed_corners.rst, `make review` runs the design review benches at tt, and `make plots` redraws the plots.

The sign-off tool `signoff` must be on PATH. The project needs it and does not ship it. Only a last line of SIGNOFF PASS is signed off. `signoff run signoff/lane.toml` ends in SIGNOFF OPEN while any row stands in signoff/pending, which lists every unmet row and every part of the specification not built yet, each with its reason.

Other tools used: xschem and ngspice 45 (with the kit's BSIM-CMG OSDI model), Verilator 5 and Icarus Verilog 13 for the controller, g++ with C++17 for the model, GNU make, and Python 3.11 with the packages of requirements.txt, which `make venv` installs into build/venv. .ci/run installs make, g++, Verilator and Icarus from Debian's packages where they are missing.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | leaf cells, xschem schematics |
| spice/ | levels above the leaf cells (tx_data, tx_clock, rx_data, rx_clock, lane) and the channel |
| benches/ | ngspice decks and command benches |
| lugvane/ | measurement and stimulus code used by the benches |
| rtl/ | controller logic, SystemVerilog |
| tb/ | the controller's Verilator testbench around the model |
| model/ | C++ lane model and its command line |
| ibis/ | the transmitter's IBIS file (lugvane.ibs) and AMI parameter file (lugvane_tx.ami), written by scripts/ibis.py from driver bench runs (`make ibis`) |
| ami/ | source of the AMI library, the transmitter's main and post-cursor FFE, built by `make ami` into build/ibis/lugvane_tx.so |
| scripts/ | netlist build, channel fit, crossed-corner runs, IBIS and wire-load page generators, and plot generators |
| tests/ | unit tests, with the inputs written here in tests/cases/, output of other tools in tests/fixtures/, and the Icarus benches in tests/logic/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, failure notes, absorber, controller, model, IBIS, AMI and logic bench notes, planted faults, crossed corners, wire loads, plots |
