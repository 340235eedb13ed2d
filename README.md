# Lugvane

Lugvane is a die-to-die transmit and receive slice for chiplets on an organic package. One data lane carries 16 Gb/s NRZ (UI 62.5 ps) beside a forwarded 8 GHz clock, on ASAP7 low-threshold FinFETs at 0.70 V ±5% from -40 to 125 °C. The transmitter is a current-mode driver in the style of LVDS drivers, with a single current source per leg and a charge absorber on its bias node: a current comparator on the bias buffer's first stage drives two ping-pong capacitors that take turns soaking up the switch and gate charge, and an auxiliary-NMOS common-mode feedback holds the output at 350 mV. The receiver is a 100 ohm termination, a CML-to-CMOS clock buffer with a 6-bit deskew, and two trimmed StrongARM slicers, one on each clock edge.

Every leaf cell is an xschem schematic on the kit's nmos_lvt and pmos_lvt devices, with ideal resistors and capacitors that follow the corner's spread and 0.15 fF of wire load on every net, and the levels above them are hand-written SPICE. A controller in SystemVerilog (rtl/) serves eight lanes and the clock lane at 500 MHz on 32-bit words. It brings the link up step by step, calibrates the slicers, closes the duty loops, trains the deskew and the post tap, and aligns the words. A C++ model of driver, channel and receiver (model/) takes its parameters from short block runs at each corner, and the controller, Verilated once in `make`, trains on it. The lane bench then carries PRBS7 at 16 Gb/s from eight kit flops through the serialiser, the driver, the pads and the channel to the two slicers on the codes that the controller chose at that corner, compares every decision with the bit sent, and compares the model's eye with the transistors'. The transmitter ships as an IBIS file written from driver bench runs and an IBIS-AMI library of its two-tap FFE, and the lane bench compares the eye through that library with the transistors. The controller takes each lane's receive data as eight 2 Gb/s streams with their 2 GHz clock ck2, so nothing in the logic runs above 2 GHz, and it goes through the kit's stock OpenROAD flow, with one lane hardened as a block and placed eight times, with no negative slack at the slow and fast corners and no routing violation. Those streams come from two transistor blocks of the receiver, rx_div (a divide-by-4 of the deskewed clock to ck2, with no reset) and two rx_demux (one per slicer, retimed on one ck2 edge), and the transistor lane compares its bits where eight falling-edge kit flops take them from the demux outputs. The blocks' own bench, rxdemux, checks them on kit-inverter clocks with data edges 25 to 50 ps after their clock. doc/datasheet.rst is the lane's datasheet.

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
                                  rx_term -> sa_slicer (ck), sa_slicer (ckb)              rx_div -> ck2
                                                  | 8 Gb/s         | 8 Gb/s                 |
                                            rx_demux (even)  rx_demux (odd)  <--------------+
                                                  |                |
                                           rx_d0..rx_d3      rx_d4..rx_d7, ck2 -> controller
```

## Results

Every figure below comes from a run of `.ci/run` in a fresh clone with an empty HOME, and names it: *CI 20e19fa* (commit 20e19fa, the last that changed a bench's circuit or its figures before the cut of the rxdemux bench), *CI 3a27871* (commit 3a27871, the last that changed code, run once on all eight cores, see Simulation cost) for the controller's layout and the cost of CI, *CI 467f156* (run on two and on six cores) for the two-core figures, or an earlier run where a figure was not measured again. Commit 3a27871 gave each lane block its own copy of the transmit word and the timing settings and changed the lane block's global routing, and its CI run exited 0 after 2202 s (36.7 minutes) on 8 cores, with SIGNOFF OPEN, the same 44 of 45 rows, all four faults caught and ibis-check passing at every corner. Commit 467f156 moved logic between the controller's blocks and cut the rxdemux bench's runs, and both of its CI runs exited 0 with SIGNOFF OPEN, the same 44 of 45 rows and every rxdemux figure equal to CI 20e19fa's. The transistor figures come from the schematic netlists (no layout exists on ASAP7 here), the model figures from the C++ model with its parameters from that run's own characterisation at each corner, and the AMI figures from the AMI library driven by the committed IBIS file on the model's channel. In CI 20e19fa the 1023 tests before the sign-off passed in 83.5 s, the sign-off ended in SIGNOFF OPEN, and `.ci/run` exited 0 after 2809 s (46.8 minutes) of wall time on 8 cores (01:40 to 02:27 UTC, 23 December 2026), with `make crossed` running at nice 19 beside its first part. 44 of the 45 rows met at every corner they are judged at; absorber_toggling stays open at ss, and the logic bench's post_choice case is a listed miss, both in signoff/pending. The lane carries PRBS7 with 0 errors at tt, ss and ff with its bits compared at the demux outputs, the rxdemux rows met at every corner, and rxclk_window met with 8 ps to spare at every corner. The benches were cut for CI time in this run, and doc/reference.rst holds every figure of the cut benches at tt and ss before (commit af91f6d) and after: all 270 held figures are within their tolerances (eye height 1 mV, widths and margins 1 ps, errors and codes exactly).

Rows of the specification. The model and AMI columns give their own figures for the rows that they compute, at tt, ss and ff.

| Row | Limit | tt | ss | ff | Model tt, ss, ff | AMI tt, ss, ff | Run |
|---|---|---|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s through pads and channel, trained codes, bits compared at the demux outputs | 0 | 0 | 0 | 0 | | | CI 20e19fa, lane bench |
| bits compared after 50 bits of settling | at least 127 | 127 | 127 | 127 | | | CI 20e19fa, lane bench |
| rx_div start phase found from the bits | | 1 | 1 | 3 | | | CI 20e19fa, lane bench |
| eye height at the slicer input | at least 60 mV at ss | 138.3 | 85.3 | 176.5 | 135.6, 86.6, 174.0 | 128.6, 79.0, 164.8 | CI 20e19fa, lane bench |
| eye width at the slicer input | at least 0.5 UI at ss | 0.922 | 0.922 | 0.953 | 0.953, 0.953, 0.953 | 0.953, 0.953, 0.938 | CI 20e19fa, lane bench |
| model eye against the transistor eye, height and width | within 20% | 1.97%, 3.36% | 1.50%, 3.36% | 1.41%, 0.0% | | | CI 20e19fa, lane bench |
| AMI eye against the transistor eye, height and width | within 20% | 7.03%, 3.36% | 7.39%, 3.36% | 6.64%, 1.57% | | | CI 20e19fa, lane bench |
| estimated error ratio, 0.5 mV rms noise and 1 ps rms jitter | at most 1e-12 | | | | below 1e-40 (the estimate's floor) at every corner | | CI 20e19fa, model bench |
| energy per bit, both lanes, transmit and receive | at most 1.2 pJ (0.8 stretch) at tt | 0.377 | 0.322 | 0.439 | | | CI 20e19fa, lane bench |
| channel loss at 8 GHz, line alone | 5.8 to 6.2 dB | 5.997 | | | 5.987 | | CI 20e19fa, channel deck and model bench |
| pad and ESD capacitance | 118 to 122 fF | 120.0 | | | | | CI 20e19fa, channel deck |
| absorber ratio, peak vb2 excursion on over off | at most 0.25 at ss | 0.195 | 0.174 | 0.200 | | | CI 20e19fa, driver bench |
| output common mode from its tt value | at most 30 mV | 0 | 8.9 | 4.9 | | | CI 20e19fa, driver bench |
| duty error at the final mux after correction | at most 3% | 1.39 | 0.86 | 1.06 | | | CI 20e19fa, dcc bench |
| slicer offset after trim, 24 seeds | at most 10 mV at tt | 5.63 (19.2 before trim), both taken at the first decision after a full reset; clocked at 8 GHz the untrimmed offset is larger. | | | | | CI 20e19fa, slicer bench |
| controller: failed cases, cases, impossible calibration flagged, unknown outputs after reset | 0, at least 6, 1, 0 | 0, 21, 1, 0 (and post_choice listed as a miss) | | | on the tt model | | CI 20e19fa, logic bench |
| controller through the flow: setup and hold slack, routing violations | at least 0 ps, 0 | 35.24 ps, 9.87 ps, 0 | | | | | CI 3a27871, flow bench, lane block and top routed and extracted |

Rows of the project's own design review

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| serialiser main and post errors over 128 bits, streams from kit flops | 0 | 0, 0 | 0, 0 | 0, 0 | CI 20e19fa, mux bench |
| retiming margin, main and post captures | at least 25 ps at ss | 26.6, 31.1 | 27.2, 28.1 | 25.8, 33.0 | CI 20e19fa, mux bench |
| residual at the slicer's inner inputs during calibration, real driver on the line | at most 10 mV | 5.75 | 4.67 | 6.77 | CI 20e19fa, slicer_cal bench |
| decisions on a 10 mV input after calibration | 0 errors | 0 of 32 | 0 of 32 | 0 of 32 | CI 20e19fa, slicer_cal bench |
| PMOS leg headroom | at least 200 mV at ss | 257.9 | 235.8 | 280.3 | CI 20e19fa, drvlevels bench |
| NMOS switch and tail headroom, full post tap | at least 250 mV at ff | 276.9 | 305.7 | 254.8 | CI 20e19fa, drvlevels bench |
| absorber against a frozen capacitor, frozen ratio less toggling ratio | above 0 | 0.024 | -0.038 (open) | 0.018 | CI 20e19fa, driver bench |
| deskew range holds 93.75 to 156.25 ps, margin, clock loaded as in the lane | at least 8 ps | 10.52 | 10.49 | 8.141 | CI 20e19fa, rxclk bench |
| largest deskew step | at most 3 ps | 2.475 | 2.865 | 2.812 | CI 20e19fa, rxclk bench |
| smallest deskew step | at least 0 ps | 0.611 | 0.085 | 0.653 | CI 20e19fa, rxclk bench |
| slicer clock duty error, worst code | at most 3.75 ps | 1.14 | 3.55 | 2.86 | CI 20e19fa, rxclk bench |
| demux errors, data edges 25 to 50 ps after their clock, bits a stream | 0 over at least 128 | 0 over 128 | 0 over 128 | 0 over 128 | CI 20e19fa, rxdemux bench |
| demux capture setup and hold margins, worst sampler | at least 15 ps each | 30.0, 56.0 | 36.0, 45.0 | 26.0, 63.0 | CI 20e19fa, rxdemux bench |
| demux output change after the rising ck2 edge | at most 120 ps | 16.7 | 22.3 | 13.0 | CI 20e19fa, rxdemux bench |

At the instant where the trained slicers sample, the transistor eye is 131.4 mV high at tt, 84.6 mV at ss and 172.5 mV at ff, with 29.0 and 28.8 ps of timing margin before and after it at tt, 28.7 and 28.5 ps at ss, and 31.4 and 26.9 ps at ff (CI 0c0b8a6, lane bench). The model samples 3.1 to 5.0 ps later than the transistor lane (model sample_offset_ps 4.19, 3.39 and 6.79 against the lane's 0.36, 0.33 and 1.80).

The absorber now has slow select edges that overlap and a stiffer replica for its reset level, and every driver bench run settles in its own transient, because the earlier start left a step on vb2 that decayed into the pattern (failure notes, Transmit driver). Toggling beats a frozen capacitor at tt and ff and loses at ss, where PRBS7 leaves nothing for a refresh to restore. The frozen ratios are 0.219, 0.136 and 0.218 (CI eef7d54, driver bench), and the twelve attempts are in doc/absorber.rst.

Driver wire loads. With cw_drv doubled to 0.3 fF on every net of the driver and its bias network, the lane still carries PRBS7 with 0 errors at every corner on the codes trained at those loads, and the ss eye shrinks from 88.4 to 83.7 mV and from 0.859 to 0.844 UI. Three rows miss at 0.3 fF: the absorber ratio at ss (0.258, because the reference with the switches held off improves while the on-case excursion stays at 8.4 mV), the absorber against a frozen capacitor at ff (the comparator never fires there, while at ss the doubled loads turn the row's margin positive), and rxclk_monotonic at ss as at 0.15 fF. Every figure at both loads is in doc/wire_loads.rst, from `make wire-loads` at commit 2e67685, before the receive divider and demuxes and the rework of cml2cmos and the deskew, and it was not run again since.

The transmitter's IBIS file gives a swing of 224.7, 156.1 and 272.2 mV into 50 ohm to 0.35 V at typ, min and max, with 20-80% edges of 7.75, 10.65 and 5.98 ps and a full post tap of 0.243, 0.227 and 0.250 of the main tap. The pad and ESD capacitance of each pin (120 fF with the capacitor spread) is the die's, so it stands in C_comp with the driver's own 17 to 21 fF (137.4, 148.3 and 128.8 fF at typ, min and max, per corner in [C Comp Corner]), and [Package] holds zeros for the package team's own model. The file was written by scripts/ibis.py from commit af91f6d's driver bench runs at tt, ss and ff, whose tables equal those of `make ibis` at commit 2e67685 (doc/ibis.rst). The V-t tables were taken at the driver's pins without the pad, which stands in signoff/pending (review:ibis_vt_pad).

Block power in the lane at tt (CI 0c0b8a6, lane bench): serialisers, correctors, final muxes and duty detectors of both lanes 0.33 mW, both drivers with bias and absorbers 5.23 mW, slicers and demuxes 0.063 mW, receive clock path with rx_div 0.40 mW. In the rxdemux bench rx_div draws 0.034, 0.029 and 0.042 mW and the two rx_demux 0.022, 0.020 and 0.026 mW at tt, ss and ff (CI 0c0b8a6). The receive clock path took 0.30 mW in CI 5ee7ca6, and the rise comes from rx_div and the larger cml2cmos. The driver launches 249 mV at tt against 260 mV planned and 177 mV at ss against 208 mV (CI 0c0b8a6, driver bench); the ss shortfall is under Launch swing under plan in the failure notes.

Crossed corners (slow and cold, fast and hot at low supply, passives against transistors) are tabled in doc/crossed_corners.rst from `make crossed` at commits 82212f0 and 20e19fa, outside CI, with every block's shortest bench (mux, dcc, driver, drvlevels, slicer_cal, rxclk and rxdemux). The rxdemux rows and the main capture's retiming margin (25.37 ps at ff, 125 °C and 0.665 V) now meet at every crossing. Five crossings miss and stand in signoff/pending with their figures: absorber_toggling at ss and -40 °C (-0.0063), the absorber ratio at ss with the passives crossed (0.331), the driver bench at ff with the passives crossed (its absorber-off run stops on a time step too small, so its rows are not measured), and the deskew window with the passives crossed (4.52 ps to spare at ss, -5.0 ps and a 3.149 ps step at ff).

![Eye at the slicer input at tt](doc/img/eye_tt.png)

The eye plot is drawn by scripts/plot_eye.py from the tt lane run of CI 0c0b8a6, and the channel plot by scripts/plot_channel.py from its own AC run of the fitted channel ladder.

## Simulation cost

Every ngspice run leaves a cost record beside its log, and `scripts/bench_cost.py`, which `.ci/run` calls after the sign-off, tables each bench run and fault rerun: its ngspice runs, simulated time, accepted time points, CPU minutes and largest run. The benches print their own CPU minutes too. Commit 3a27871 ran `.ci/run` once, alone on all eight cores in a fresh clone with an empty HOME (CI 3a27871). Commit 467f156 ran it twice at once: pinned to two cores (`taskset -c 0,1`, CI 467f156 on two cores) and pinned to the other six (`taskset -c 2-7`, CI 467f156 on six cores). No two-core run was made at commit 3a27871. The CPU minutes of each bench, tt/ss/ff, were these:

| Bench | CI 3a27871, eight cores | CI 467f156, two cores | CI 467f156, six cores | CI 20e19fa, eight cores | Plan | What was cut |
|---|---|---|---|---|---|---|
| lane | 15.5/14.8/16.4 | 15.5/15.4/23.9 | 15.7/15.7/17.3 | 15.0/14.3/15.9 | | KLU and only the written vectors saved |
| rxclk | 8.4/7.8/8.7 | 8.6/9.0/9.0 | 13.9/12.8/13.8 | 7.9/7.7/8.8 | | the sweep carries rx_div without the demuxes |
| rxdemux | 7.7/7.2/7.9 | 8.9/7.4/8.6 | 10.7/10.9/11.8 | 8.3/8.0/8.6 | | runs stop at their last read word, searches start in 32 ps windows (16% fewer Newton iterations) |
| driver | 2.6/3.3/3.0 | 3.5/5.0/4.4 | 2.5/2.9/3.1 | 2.7/3.2/3.2 | | absorber runs and common mode alone, coarse settle |
| drvlevels | 2.5/2.4/2.6 | 2.2/2.1/2.2 | 4.5/4.3/4.4 | 2.4/2.5/2.6 | | split from the driver bench |
| mux | 2.6/2.6/2.6 | 3.6/3.5/2.9 | 2.6/2.5/3.0 | 2.4/2.3/2.4 | | KLU at a 2 ps gear step |
| dcc | 2.5/2.4/2.5 | 3.4/3.2/3.7 | 2.6/2.4/2.6 | 2.6/2.5/2.7 | | sweep trapezoidal at 1.5 ps |
| model | 2.3/2.3/2.4 | 2.7/2.7/3.9 | 2.1/2.0/2.3 | 2.3/2.2/2.4 | | none |
| slicer_cal | 2.4/1.9/1.8 | 2.4/2.4/1.9 | 2.4/3.1/3.3 | 2.0/1.8/1.8 | | none |
| slicer, logic (tt) | 1.9, 2.5 | 2.5, 3.6 | 2.3, 2.8 | 2.1, 2.2 | | none |
| all benches | 143.5 | 168.0 | 180.3 | about 143 | about 120 | |
| flow bench | 82.2 | 95.5 | 124.3 | 118.7 | about 60 | lane blocks hold their own loops, overrides, error counts and settings copies, a 20 µm middle column, half of M2 kept from the lane's global routing, flow threads sleep at barriers |
| fault reruns | 13.2 (model 5.2, driver 2.4, logic 2.0, layout 3.6) | 13.3 | 24.7 | 21.6 | about 20 | the layout fault stops at the lane block |
| `.ci/run`, by the shell | 242.4 | 281.6 | 334.6 | 286 | about 200 | |
| wall time | 36.7 min | 146.7 min | 65.6 min | 46.8 min | 110 on two cores, 45 on eight | |

In CI 3a27871 the 1041 tests before the sign-off passed in 87.5 s, the sign-off's rows took 1841 s and its faults check 213 s, and `.ci/run` exited 0 after 2202 s (36.7 minutes, 11:55 to 12:32 UTC, 23 December 2026), inside the 45 minutes on eight cores but not the aim of 30. By the shell's count it used 242.4 CPU minutes against about 200 in the plan's budget. A machine of two cores would need at least half of that, about 121 minutes, against the 110 that the plan allows, so the two-core limit is still missed; the run pinned to two cores was not repeated at this commit, because it takes over two hours. The benches (143.5 against about 120) and the flow (82.2 against about 60) miss their budgets, and the fault reruns meet theirs. All three stand in signoff/pending (budget:ci_minutes, budget:flow_minutes). In CI 467f156 the two runs shared the machine for the six-core run's 65.6 minutes, and the same runs cost more CPU time on a full machine (failure notes, CPU time that follows the load): the rxclk bench took 13.9 CPU minutes at tt on six cores against 8.6 on two with the same 54,787 points. The failure notes (Simulation cost, and Controller layout under Flow time) keep what each cut found, and doc/reference.rst holds every figure of the cut benches at tt and ss against commit af91f6d, the rxdemux bench's from CI 467f156 on six cores. The lane bench's clocks as B sources with the trapezoidal rule cut its Newton iterations by 27%, but moved the sampled height at ff by 1.92 mV, so that cut was not taken.

Commit e618cd3 changed only documents and one comment. Its `.ci/run` (CI e618cd3, alone on the eight cores of another machine, in a fresh clone with an empty HOME and shared/ beside it) exited 0 after 4327 s (72.1 minutes), with SIGNOFF OPEN on the same 44 of 45 rows, all four faults caught in 511 s, ibis-check passing at tt, ss and ff and the 1041 tests passing in 147.5 s. The worst figures that were compared (slacks, energy, absorber ratio, duty error, slicer offsets, deskew margin and eye height) equal those in the tables above, and the rxclk bench accepted the same 54,787 points, but every bench took about 1.7 to 2.3 times its CPU time in CI 3a27871 (model 1.7, dcc 2.3): the ngspice benches 276.1 CPU minutes (lane 85.4, rxclk 53.1, rxdemux 44.7), the flow 171.9 by its step logs (the top's 122.7), the model, driver and layout faults' reruns 25.3 and the whole run 492.9 by the shell's count. The cost table holds no row for the logic bench or the logic fault. The mux deck at tt, run again alone on that machine, took 217 CPU seconds against 287 in the run, so that machine is slower and a full machine slows it further. On such a machine even eight cores miss the 45 minutes.

## Controller layout

`make flow`, and the sign-off's flow bench (benches/flow.py), take the controller through the kit's stock OpenROAD flow on LVT cells with a thread on every core that it may run on (FLOW_CORES sets fewer), in two runs. The first hardens one data lane (ctrl_lane, flow/lane/config.mk) as a 46 µm square block: synthesis at the slow corner, a floorplan at about a third utilisation, timing-driven placement with the 2 GHz streams, ck2, the duty detector's input and the lane's trim codes on the block's left edge and every other port on its right edge, clock trees, routing on M2 to M5 under the block's own M4 and M5 grid with half of M2 kept from global routing (flow/lane/fastroute.tcl), extraction, and an abstract (its outline and pins, and a timing model at the slow and at the fast corner). The second takes ctrl_top (flow/config.mk) with the abstract placed eight times, lanes 0 to 3 up the left side and lanes 4 to 7 mirrored up the right side with their streams facing the die's edges (flow/lanes.tcl), and the register block, the sequencer and the clock lane's duty loop in a 20 µm column between them (each lane block keeps its own copy of TX_WORD and TIMING, so no settings bus runs to the lanes), routed on M2 to M7 with its M6 grid landing on the lanes' M5 straps. flow/lane/ctrl_lane.sdc and flow/ctrl_top.sdc hold the constraints, in ps and fF: ck_word at 500 MHz with 60 ps of divider latency, the four 2 GHz phases as related clocks, each lane's ck2 as a port clock of 500 ps with the demux's output window (0 to 120 ps after its rising edge) as input delays on the eight streams, a 5% derate early and late, the gearbox streams against the tx_mux4 windows, bounds on the FIFO crossings and on the reset release into each ck2 domain, and the asynchronous detector inputs. The lane's constraints add budgets at its other ports (400 ps for the top's logic before an input, 800 ps after an output, and 1000 ps before and 700 ps after the register bus's strobes and read word) and the word register's multicycle paths into the launches. No clock is generated inside either design. The bench then opens each routed design once for each corner with that corner's Liberty alone (the top's with the lane's model of that corner) and the extracted parasitics (flow/report.tcl), so the lane's own paths are timed in the lane and the paths between lanes and top in the top. It reads the slacks from OpenROAD's reports, and the routing violations of both designs from the router's markers, the antenna check and global routing's overflow. Where the lane block's flow stops in global routing with overflow left, the bench counts that overflow as route violations and runs no top. It then prints the lane's slacks from its clock tree step with placement parasitics, but not the controller's setup and hold slacks, so those two rows fail for want of a figure. Where the top's flow stops there, the bench counts the top's overflow the same way and times the top's clock tree step with placement parasitics. Any other stop of either run is a crash of the bench.

| Figure | Value | Run |
|---|---|---|
| setup slack, worst of lane and top, slow and fast | 35.24 ps (lane: slow 35.24, fast 150.29; top: slow 80.37, fast 115.72) | CI 3a27871, flow bench |
| hold slack, worst of lane and top, slow and fast | 9.87 ps (lane: slow 9.87, fast 12.12; top: slow 20.96, fast 17.80) | CI 3a27871, flow bench |
| routing violations | 0 (0 router markers, 0 antenna nets and 0 global routing overflow in each of lane and top) | CI 3a27871, flow bench |
| worst setup path of the ck2 domains, either corner | 91.57 ps | CI 3a27871, flow bench |
| cells, without fill and taps | 51,903: 5,938 in each lane block and 4,399 in the top | CI 3a27871, flow bench |
| die area | 26,460 µm² (126 by 210 µm), the lane block 2,116 µm² | CI 3a27871, flow bench |
| wall time and CPU time of the flow bench, on eight threads beside the other benches | 24.0 min, 82.2 CPU min (lane 24.5, top 57.0 by the step logs) | CI 3a27871, flow bench |
| wall time and CPU time of the layout fault's rerun, to the lane block's stop in global routing (2,949 overflow) | 2.1 min, 3.6 CPU min | CI 3a27871, faults check |

The flow's stages took these minutes of wall time, with CPU minutes in brackets, from the flow's own logs (CI 3a27871, eight threads beside the other benches). The lane block: synthesis 0.2 (0.2), floorplan 0.4 (0.4), placement 1.0 (1.2), clock trees 0.3 (0.4), global routing with its repair 0.7 (2.2), detailed routing 5.4 (19.4), fill 0.1 (0.1), final reports and extraction 0.4 (0.4), abstract 0.2 (0.2). The top: synthesis 0.2 (0.2), floorplan 0.3 (0.3), placement 0.9 (1.0), clock trees 0.2 (0.3), global routing 0.5 (1.2), detailed routing 11.7 (53.2), fill 0.1 (0.1), final reports and extraction 0.6 (0.7). The four timing sessions took the rest of the bench's 24.0 minutes. The flow threads wait at OpenROAD's barriers with `OMP_WAIT_POLICY=PASSIVE`, because spinning there beside the benches took many times the CPU time (failure notes, Spinning flow threads), and the bench takes as many threads as it has cores, counting only those it is pinned to. The plan's budget of about 60 CPU minutes is not met, and stands in signoff/pending (budget:flow_minutes) with the runs in the failure notes (Controller layout, Flow time). Each lane block holds its own duty loop, overrides, error count and copy of the settings, so its trim codes leave from its outer edge and no settings bus crosses the die, and the lane's global routing keeps half of M2 free. Side by side on three threads, the settings copies cut the top's routed wire from 77.5 to 63.5 mm but the flow bench only from 84.3 to 81.2 CPU minutes, and the routing change cut the lane's detailed routing from 1,266.6 to 910.3 CPU seconds on two threads (runs 13 and 14). The top's detailed routing still takes about 53 CPU minutes.

Cells by module, as Yosys maps the RTL to generic gates (`read_slang`, `synth` with each module as top; ctrl_lane, lane_regs, ctrl_regs and ctrl_top at commit 3a27871, the rest at commit 3fb2a4c, unchanged since). The flow's own count is larger, because the kit's only asynchronous-reset flop needs a tie cell on its unused set pin and the flow adds buffers. ctrl_top's flattened count merges each lane's copy of TX_WORD and TIMING with the register block's, which the layout, with each lane a block of its own, does not.

| Module | Instances | Generic cells each | Flops each |
|---|---|---|---|
| ctrl_lane, the lane block, whole | 8 | 3,973 | 844 |
| rx_deser, in ctrl_lane | 8 | 1,220 | 404 |
| tx_gearbox with its prbs_gen, in ctrl_lane | 8 | 360 | 87 |
| prbs_chk with its prbs_gen, in ctrl_lane | 8 | 412 | 22 |
| offset_cal, two in ctrl_lane | 16 | 415 | 45 |
| deskew_train, in ctrl_lane | 8 | 332 | 48 |
| post_train, in ctrl_lane | 8 | 97 | 24 |
| lane_regs, in ctrl_lane, with its copy of TX_WORD and TIMING | 8 | 458 | 129 |
| duty_loop, one in each ctrl_lane and one for the clock lane | 9 | 242 | 40 |
| ctrl_regs | 1 | 862 | 141 |
| ctrl_seq | 1 | 2,359 | 187 |
| ctrl_top, whole, flattened | 1 | 34,024 | 6,619 |

The deserialiser's 8 GHz stage that missed setup and hold in CI 31db81d is gone. The failure notes (Controller layout) keep its three designs and the faults met on the way to this layout, and the design review's rows T1 to T7 and M1 to M4 what closed them.

## Training

Every trim code of the lane comes from the controller running on the model at the lane bench's own corner, so no code is typed in. The lane bench first measures the blocks briefly (driver step, duty at three corrector codes, deskew delay at five codes, slicer offset at three trim codes) and writes them to model.params in its run folder, then runs `build/logic/ctrl_bench train` on that file, and builds the transistor lane with lane 0's codes. Lane 0 of the model carries no mismatch, as the transistor lane has none. The bring-up steps, registers and cause codes are in doc/controller.rst, the testbench in doc/logic_bench.rst, the model's equations in doc/model.rst and its parameter runs in doc/model_params.rst.

Codes that the controller chose on the model in CI 5ee7ca6 (lane bench), which the transistor lane then ran on:

| Code | tt | ss | ff |
|---|---|---|---|
| duty corrector, data lane (0 to 31) | 15 | 16 | 13 |
| duty corrector, clock lane (0 to 31) | 15 | 16 | 13 |
| post tap (0 to 7) | 4 | 4 | 7 |
| deskew (0 to 63) | 26 | 19 | 28 |
| slicer trim, rising-edge slicer (0 to 63) | 31 | 31 | 33 |
| slicer trim, falling-edge slicer (0 to 63) | 34 | 34 | 32 |

Against CI 31db81d the post code moved from 5 to 4 at ss and from 5 to 7 at ff, and the trims by one or two codes. Between the two runs the controller moved onto the 2 GHz streams, so the receive latency, the reset release and the order of the words that training sees all changed. The ff eye fell from 176.5 to 166.3 mV with the full post tap, and the ss eye from 90.7 to 88.4 mV. Which change moved the codes was not traced. The logic bench's post_choice case passed (every lane's trained post code within one code of the widest window, on the tt model).

benches/lane_trims.toml keeps only the source timing. The 2 GHz phases start 48 ps after the 8 GHz clocks, which puts the final mux's capture 60 ps after the ck0 phase at tt, where the serialiser is centred.

## IBIS-AMI views

A package team loads the transmitter from build/ibis/, which `make ami` fills with the AMI library (lugvane_tx.so, 64-bit Linux, built from ami/lugvane_tx.cpp with -O2 and -fPIC) beside copies of ibis/lugvane.ibs and ibis/lugvane_tx.ami. The IBIS file's component lugvane_tx has the differential pair outp and outn ([Diff Pin]), with typ, min and max taken from the drvlevels bench at tt, ss and ff, the pad and ESD capacitance in C_comp, V-I tables, rising and falling V-t waveforms into 50 ohm to 0.35 V, and an [Algorithmic Model] that names the library and the .ami file. The .ami file has two model-specific parameters: post_code (0 to 7, the code that training chose) and post_weight (the full post tap's current over the main tap's, per corner). The channel simulator reads the IBIS file for the analog driver, the .ami file for the parameters, and calls AMI_Init and AMI_GetWave in the library. doc/ibis.rst tells how the tables are made and what they leave out (the single-ended V-I slope includes the other pin's back termination), and doc/ami.rst gives the FFE and a pyibis-ami example.

## Use

    make          # netlists, the model and the Verilated controller
    make lane     # the whole lane at tt: model steps, training, transistor lane, comparison
    make test     # everything CI runs: unit tests, the whole sign-off and the IBIS check

`make lane` builds the AMI library first and runs the lane bench at tt into build/signoff/lane_tt. `signoff sim` prints nothing until the bench has ended, so the target follows the bench's own steps in build/signoff/lane_tt/spec/lane/tt/progress.txt and prints each as it starts, with the minutes and seconds since the bench began: block characterisation, training on the model, the model eye, the AMI eye, the driver's power-up on transistors and the transistor lane. signoff's report follows them, with the bench's figures, each of the lane's rows against its limit and the verdict last, and the target exits non-zero if any of the lane's rows misses at tt. On a machine with every core busy (commit 82212f0, load about 10 on 8 cores) the steps began at 0:00, 4:03, 4:12, 4:12, 4:13 and 5:09, and the transistor lane took most of the rest.

Other targets: `make logic` builds the controller's testbench, `make ami` builds the AMI library into build/ibis/, `make ibis` rewrites ibis/ from drvlevels bench runs at tt, ss and ff, `make ibis-check` holds the committed IBIS file against the last sign-off's drvlevels bench, `make reference` runs the cut benches at tt and ss on commit af91f6d (in a worktree) and on this tree and writes doc/reference.rst (about 170 CPU minutes, outside CI), `make wire-loads` runs every bench at both driver wire loads and writes doc/wire_loads.rst (about an hour on 8 cores), `make model-params` writes tests/cases/model_tt.params (the logic bench's parameters) from the model bench's characterisation at tt, `make crossed` runs each block's shortest bench at the crossed corners and writes doc/crossed_corners.rst, `make review` runs the design review benches at tt (mux, slicer_cal, rxclk, rxdemux, driver and drvlevels), `make flow` takes the controller through the stock OpenROAD flow into build/flow and prints the flow bench's figures (24.0 minutes and 82.2 CPU minutes in CI 3a27871 on eight cores beside the other benches, 74.3 minutes and 95.5 CPU minutes in CI 467f156 on two cores), and `make plots` redraws the plots.

The sign-off tool `signoff` must be on PATH. The project needs it and does not ship it. Only a last line of SIGNOFF PASS is signed off. `signoff run signoff/lane.toml` ends in SIGNOFF OPEN while any row stands in signoff/pending, which lists every unmet row and every part of the specification not built yet, each with its reason.

Other tools used: the stock OpenROAD flow under $FLOW_HOME with its yosys and openroad, xschem and ngspice 45 (with the kit's BSIM-CMG OSDI model), Verilator 5 and Icarus Verilog 13 for the controller, g++ with C++17 for the model, GNU make, and Python 3.11 with the packages of requirements.txt, which `make venv` installs into build/venv. .ci/run installs make, g++, Verilator and Icarus from Debian's packages where they are missing.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | leaf cells, xschem schematics |
| spice/ | levels above the leaf cells (tx_data, tx_clock, rx_data, rx_clock, lane) and the channel |
| benches/ | ngspice decks and command benches |
| lugvane/ | measurement and stimulus code used by the benches |
| rtl/ | controller logic, SystemVerilog |
| flow/ | the controller's layout on the stock OpenROAD flow: the top's settings, constraints and lane placement, the lane block's in flow/lane/, and the timing report script |
| tb/ | the controller's Verilator testbench around the model |
| model/ | C++ lane model and its command line |
| ibis/ | the transmitter's IBIS file (lugvane.ibs) and AMI parameter file (lugvane_tx.ami), written by scripts/ibis.py from drvlevels bench runs (`make ibis`) |
| ami/ | source of the AMI library, the transmitter's main and post-cursor FFE, built by `make ami` into build/ibis/lugvane_tx.so |
| scripts/ | netlist build, the generators of the deskew, rx_div and rx_demux schematics, channel fit, crossed-corner runs, IBIS and wire-load page generators, the cost table of a sign-off's runs (bench_cost.py), the figures before and after the cuts (reference.py), and plot generators |
| tests/ | unit tests, with the inputs written here in tests/cases/, output of other tools in tests/fixtures/, and the Icarus benches in tests/logic/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, failure notes, absorber, controller, model, IBIS, AMI and logic bench notes, planted faults, crossed corners, wire loads, plots |
