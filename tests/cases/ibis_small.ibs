| Small hand-written IBIS file with known answers for lugvane.ibis.corner_view
| Differential rising edge 12, 18 and 8.4 ps (typ, min, max), falling edge 15, 24 and 12 ps,
| swing 190, 150 and 230 mV, pull-down 100, 125 and 80 ohm, pull-up 110, 140 and 90 ohm,
| C_comp 140, 150 and 130 fF (a 20, 18 and 22 fF driver and a 120 fF pad at cscale 1, 1.1 and 0.9).
[IBIS Ver]       7.0
[File Name]      ibis_small.ibs
[File Rev]       1
[Component]      lugvane_tx
[Manufacturer]   Lugvane
[Package]
| variable       typ          min          max
R_pkg            0.0          0.0          0.0
L_pkg            0.0          0.0          0.0
C_pkg            0.0          0.0          0.0
[Pin]  signal_name  model_name
outp   outp         lugvane_tx_out
outn   outn         lugvane_tx_out
vdd    vdd          POWER
vss    vss          GND
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
outp        outn     0V     0ns         0ns         0ns
[Model]          lugvane_tx_out
Model_type       Output
Polarity         Non-Inverting
C_comp           140f         130f         150f
[C Comp Corner]
| variable       typ          min          max
C_comp           140f         150f         130f
[Voltage Range]      0.70     0.665    0.735
[Temperature Range]  25       125      -40
[Pulldown]
| voltage  I(typ)      I(min)      I(max)
-0.70      -8.5m       -6.8m       -10.725m
0.00       -1.5m       -1.2m       -1.975m
0.35        2.0m        1.6m        2.4m
0.70        5.5m        4.4m        6.775m
1.40       12.5m       10.0m       15.525m
[Pullup]
| voltage  I(typ)      I(min)      I(max)
-0.70       7.54545m    5.65m       9.65556m
0.00        1.18182m    0.65m       1.87778m
0.35       -2.0m       -1.85m      -2.01111m
0.70       -5.18182m   -4.35m      -5.9m
1.40      -11.54545m   -9.35m     -13.67778m
[Ramp]
| variable  typ         min         max
dV/dt_r     0.060/12p   0.048/18p   0.072/8.4p
dV/dt_f     0.057/15p   0.045/24p   0.069/12p
R_load = 50
| outp on the rising edge
[Rising Waveform]
R_fixture = 50
V_fixture = 0.35
V_fixture_min = 0.35
V_fixture_max = 0.35
| time  V(typ)  V(min)    V(max)
0       0.30    0.31      0.29
50p     0.30    0.31      0.29
57p     0.335   0.328667  0.35
64p     0.37    0.347333  0.41
70p     0.40    0.363333  0.41
80p     0.40    0.39      0.41
400p    0.40    0.39      0.41
| outn on the rising edge
[Falling Waveform]
R_fixture = 50
V_fixture = 0.35
V_fixture_min = 0.35
V_fixture_max = 0.35
| time  V(typ)  V(min)    V(max)
0       0.40    0.39      0.41
50p     0.40    0.39      0.41
57p     0.365   0.371333  0.35
64p     0.33    0.352667  0.29
70p     0.30    0.336667  0.29
80p     0.30    0.31      0.29
400p    0.30    0.31      0.29
| outn on the falling edge
[Rising Waveform]
R_fixture = 50
V_fixture = 0.35
V_fixture_min = 0.35
V_fixture_max = 0.35
| time  V(typ)  V(min)    V(max)
0       0.30    0.31      0.29
50p     0.30    0.31      0.29
70p     0.376   0.3475    0.405
75p     0.395   0.356875  0.405
90p     0.395   0.385     0.405
400p    0.395   0.385     0.405
| outp on the falling edge
[Falling Waveform]
R_fixture = 50
V_fixture = 0.35
V_fixture_min = 0.35
V_fixture_max = 0.35
| time  V(typ)  V(min)    V(max)
0       0.40    0.39      0.41
50p     0.40    0.39      0.41
70p     0.324   0.3525    0.295
75p     0.305   0.343125  0.295
90p     0.305   0.315     0.295
400p    0.305   0.315     0.295
[Algorithmic Model]
Executable Linux_gcc_64 lugvane_tx.so ibis_small.ami
[End Algorithmic Model]
[End]
