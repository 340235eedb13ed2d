# Lugvane

Lugvane is a die-to-die transmit and receive slice for chiplets on an organic package. One data lane carries 16 Gb/s NRZ (UI 62.5 ps) beside a forwarded 8 GHz clock, on ASAP7 low-threshold FinFETs at 0.70 V ±5% from -40 to 125 °C. The transmitter is a current-mode driver in the style of LVDS drivers, with a single current source per leg and a charge absorber on its bias node: a current comparator on the bias buffer's first stage drives two ping-pong capacitors that take turns soaking up the switch and gate charge, and an auxiliary-NMOS common-mode feedback holds the output at 350 mV. The receiver is a 100 ohm termination, a CML-to-CMOS clock buffer with a 5-bit deskew, and two trimmed StrongARM slicers, one on each clock edge.

This release is the first transistor lane. Every leaf cell is an xschem schematic on the kit's nmos_lvt and pmos_lvt devices, with ideal resistors and capacitors that follow the corner's spread and 0.15 fF of wire load on every net, and the levels above them are hand-written SPICE. The lane bench carries PRBS7 at 16 Gb/s from eight 2 Gb/s streams through the serialiser, the driver, the pads and the channel to the two slicers, and compares every decision with the bit sent. The logic, the C++ model, the IBIS-AMI model and the datasheet come later, and stand open in signoff/pending.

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

RESULTS_TABLE

## Trim codes

Until the controller trains the lane, the lane bench reads its codes from benches/lane_trims.toml, and every one of them is set by sweep, not by training. That stands open in signoff/pending.

| Code | tt | ss | ff | Set by |
|---|---|---|---|---|
| dcc, data and clock | 17 | 18 | 15 | the dcc bench's loop on the transistor detector's decisions at each corner |
| deskew | 19 | 12 | 23 | the rxclk bench's delay table, at the delay (131 ps) that centred the samples in a tt lane run |
| slicer, rising and falling | 31 | 31 | 31 | the code nearest zero offset in the slicer bench without mismatch |
| post tap | 2 | 2 | 2 | the channel's first post-cursor, 9.4% of the main cursor, against a step of 3.6%; not swept |

The 2 GHz phases start 48 ps after the 8 GHz clocks, which puts the final mux's capture 60 ps after the ck0 phase at tt, where the serialiser is centred.

## Use

    make lane     # the whole lane at tt: errors, bits compared, eye, energy and block power
    make test     # everything CI runs: netlists, unit tests, review benches, sign-off

The sign-off tool `signoff` must be on PATH; the project needs it and does not ship it. Only a last line of SIGNOFF PASS is signed off. `signoff run signoff/lane.toml` ends in SIGNOFF OPEN while any row stands in signoff/pending, which lists every unmet row and every part of the specification not built yet, each with its reason.

Other tools used: xschem and ngspice 45 (with the kit's BSIM-CMG OSDI model), GNU make and Python 3.11 with the packages of requirements.txt, which `make venv` installs into build/venv.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | leaf cells, xschem schematics |
| spice/ | levels above the leaf cells (tx_data, tx_clock, rx_data, rx_clock, lane) and the channel |
| benches/ | ngspice decks and command benches |
| lugvane/ | measurement and stimulus code used by the benches |
| scripts/ | netlist build and plot generators |
| tests/ | unit tests, with their inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, failure notes, plots |
