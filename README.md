# Lugvane

Lugvane is a die-to-die transmit and receive slice for chiplets on an organic package. One data lane carries 16 Gb/s NRZ (UI 62.5 ps) beside a forwarded 8 GHz clock, on ASAP7 low-threshold FinFETs at 0.70 V ±5% from -40 to 125 °C. The transmitter is a current-mode driver in the style of LVDS drivers, with a single current source per leg and a charge absorber on its bias node: a current comparator on the bias buffer's first stage drives two ping-pong capacitors that take turns soaking up the switch and gate charge, and an auxiliary-NMOS common-mode feedback holds the output at 350 mV. The receiver is a 100 ohm termination, a CML-to-CMOS clock buffer with a 6-bit deskew, and two trimmed StrongARM slicers, one on each clock edge.

Every leaf cell is an xschem schematic on the kit's nmos_lvt and pmos_lvt devices, with ideal resistors and capacitors that follow the corner's spread and 0.15 fF of wire load on every net, and the levels above them are hand-written SPICE. A controller in SystemVerilog (rtl/) serves eight lanes and the clock lane at 500 MHz on 32-bit words. It brings the link up step by step, calibrates the slicers, closes the duty loops, trains the deskew and the post tap, and aligns the words. A C++ model of driver, channel and receiver (model/) takes its parameters from short block runs at each corner, and the controller, Verilated once in `make`, trains on it. The lane bench then carries PRBS7 at 16 Gb/s from eight kit flops through the serialiser, the driver, the pads and the channel to the two slicers on the codes that the controller chose at that corner, compares every decision with the bit sent, and compares the model's eye with the transistors'. The IBIS-AMI model, the controller's layout and the datasheet come later, and stand open in signoff/pending.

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

Every figure below comes from the schematic netlists (no layout exists on ASAP7 here) in one run, `.ci/run` in a fresh clone of commit a4828f2 with an empty HOME, called *CI a4828f2* below. Its sign-off ended in SIGNOFF OPEN, with every failing item on signoff/pending, and the whole CI run took 1159 s of wall time on 8 cores. Nothing here comes from the model, which is not written yet.

Rows of the specification

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s through pads and channel | 0 | 0 | 0 | 0 | CI a4828f2, lane bench |
| bits compared after 50 bits of settling | at least 127 | 127 | 127 | 127 | CI a4828f2, lane bench |
| eye height at the slicer input | at least 60 mV at ss | 127.5 | 78.2 | 167.7 | CI a4828f2, lane bench |
| eye width at the slicer input | at least 0.5 UI at ss | 0.859 | 0.812 | 0.891 | CI a4828f2, lane bench |
| energy per bit, both lanes, transmit and receive | at most 1.2 pJ (0.8 stretch) at tt | 0.341 | 0.281 | 0.399 | CI a4828f2, lane bench |
| channel loss at 8 GHz, line alone | 5.8 to 6.2 dB | 6.000 | | | CI a4828f2, channel deck |
| pad and ESD capacitance | 118 to 122 fF | 120.0 | | | CI a4828f2, channel deck |
| absorber ratio, peak vb2 excursion on over off | at most 0.25 at ss | 0.244 | 0.234 | 0.286 | CI a4828f2, driver bench |
| output common mode from its tt value | at most 30 mV | 0 | 7.1 | 15.2 | CI a4828f2, driver bench |
| duty error at the final mux after correction | at most 3% | 0.84 | 0.87 | 1.06 | CI a4828f2, dcc bench |
| slicer offset after trim, 24 seeds | at most 10 mV at tt | 5.63 (19.2 before trim) | | | CI a4828f2, slicer bench |
| model and AMI eyes against the transistors | within 20% | not built | | | |

Rows of the project's own design review

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| serialiser main and post errors over 128 bits | 0 | 0, 0 | 0, 0 | 0, 0 | CI a4828f2, mux bench |
| retiming margin, main and post captures | at least 25 ps at ss | 27.6, 30.2 | 26.6, 26.5 | 26.2, 32.4 | CI a4828f2, mux bench |
| residual at the slicer's inner inputs during calibration, real driver on the line | at most 10 mV | 5.75 | 4.68 | no run | CI a4828f2, slicer_cal bench |
| decisions on a 10 mV input after calibration | 0 errors | 0 of 32 | 0 of 32 | no run | CI a4828f2, slicer_cal bench |
| PMOS leg headroom | at least 200 mV at ss | 239.6 | 226.0 | 278.9 | CI a4828f2, driver bench |
| NMOS switch and tail headroom, full post tap | at least 250 mV at ff | | | 251.1 | CI a4828f2, driver bench |
| deskew codes bracket the two-UI window, margin | at least 0 ps | 14.8 | 2.6 | 3.7 | CI a4828f2, rxclk bench |
| slicer clock duty error, worst code | at most 3.75 ps | 1.29 | 1.82 | 0.95 | CI a4828f2, rxclk bench |

Block power in the lane at tt (CI a4828f2, lane bench): serialisers, correctors and final muxes of both lanes 0.32 mW, both drivers with bias and absorbers 4.83 mW, slicers 0.04 mW, receive clock path 0.27 mW, 5.46 mW in all. The driver's launch swing at tt is 235 to 249 mV against 260 mV planned, and 171 mV at ss against 208 mV, probably because the bias replica runs at a higher source-drain voltage than the leg (not yet tested). The ss eye still clears its row. At ff the calibration bench finds no DC operating point of the driver (a solver failure that the other benches avoid by starting from a supply ramp), so its rows stand open there.

![Eye at the slicer input at tt](doc/img/eye_tt.png)

The eye plot is drawn by scripts/plot_eye.py from the tt lane run of CI a4828f2, and the channel plot by scripts/plot_channel.py from its own AC run of the channel model.

## Training

Every trim code of the lane comes from the controller running on the model at the lane bench's own corner, so no code is typed in. The lane bench first measures the blocks briefly (driver step, duty at three corrector codes, deskew delay at five codes, slicer offset at three trim codes) and writes them to model.params in its run folder, then runs `build/logic/ctrl_bench train` on that file, and builds the transistor lane with lane 0's codes. Lane 0 of the model carries no mismatch, as the transistor lane has none. The bring-up steps, registers and cause codes are in doc/controller.rst, the testbench in doc/logic_bench.rst, the model's equations in doc/model.rst and its parameter runs in doc/model_params.rst.

@@TRAINED@@

benches/lane_trims.toml keeps only the source timing. The 2 GHz phases start 48 ps after the 8 GHz clocks, which puts the final mux's capture 60 ps after the ck0 phase at tt, where the serialiser is centred.

## Use

    make          # netlists, the model and the Verilated controller
    make lane     # the whole lane at tt: model steps, training, transistor lane, comparison
    make test     # everything CI runs: unit tests and the whole sign-off

`make lane` takes about 25 minutes on one core: about 3.5 CPU minutes of block characterisation, under a minute of training and the model eye, and about 20 minutes of transistor lane. It exits non-zero while rows ami_height and ami_width stand open, because the AMI library is not built yet, and prints every other figure before that.

Other targets: `make logic` builds the controller's testbench, `make model-params` writes tests/cases/model_tt.params (the logic bench's parameters) from the model bench's characterisation at tt, `make crossed` runs each block's shortest bench at the crossed corners and writes doc/crossed_corners.rst, `make review` runs the design review benches at tt, and `make plots` redraws the plots.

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
| scripts/ | netlist build, channel fit, crossed-corner runs and plot generators |
| tests/ | unit tests, with the inputs written here in tests/cases/, output of other tools in tests/fixtures/, and the Icarus benches in tests/logic/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, failure notes, controller, model and logic bench notes, crossed corners, plots |
