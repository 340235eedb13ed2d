IBIS model of the transmitter
=============================

The transmitter's IBIS file, ``ibis/lugvane.ibs``, describes the current-mode driver as one
``[Model]`` (``lugvane_tx_out``, Model_type Output) that serves both pins of the ``[Diff Pin]``
pair outp and outn. Its tables come from extra runs at the end of the driver bench, one set at
each corner, and the corners fill the IBIS columns: tt is typ, ss is min (0.665 V, 125 °C) and
ff is max (0.735 V, -40 °C). The post-cursor tap is not in the tables. It lives in the AMI
model (``ibis/lugvane_tx.ami`` and the library described in doc/ami.rst), which reads the
weight of the full post tap from the same runs.

Bench runs
----------

``lugvane/ibis_bench.py`` builds its decks from the driver bench's own deck, with the same cells,
data through kit inverters, and the absorber enabled and clocked as in the absorber_on case. The
channel and the far-end termination are replaced by the IBIS reference load: each pin goes
through R_fixture (50 ohm) to V_fixture (0.35 V, the common mode). Every run starts from the
state at the end of the bench's supply ramp with both pins on the fixture, handed on as .ic
lines. That ramp is run three times, with the data high at post codes 0 and 7 and with the data low at post code 0, so that
no run starts with a data edge.

.. list-table::
   :header-rows: 1

   * - Run
     - Stimulus
     - Gives
   * - ``ibis_wave_post0``
     - Post tap off, 2 bits high, 16 low and 16 high, 2 ps time step
     - V-t tables, ``ibis_swing_mv``, ``ibis_edge_ps``, ``ibis_edge_fall_ps``
   * - ``ibis_wave_post7``
     - The same at post code 7, 2.5 ps time step
     - ``ibis_post_weight``
   * - ``ibis_iv_<pin>_<state>_up``
     - One pin on a source, the other on the fixture, the data holding the pin high or low.
       The source holds the pin where the supply ramp left it, adds a 20 mV tone at 6 GHz from
       1.25 to 1.75 ns, then ramps up to 2.25 vdd at 4 V/ns.
     - V-I above the held voltage, C_comp
   * - ``ibis_iv_<pin>_<state>_down``
     - The same without the tone, ramping down to -1.25 vdd from 1.25 ns
     - V-I below the held voltage

Levels and edges are taken on the differential voltage outp - outn. A window starts 20 ps
before its data edge and lasts 16 UI. The level before the edge is the mean over those first
20 ps, and the settled level is the mean over the last two UI. ``ibis_swing_mv`` is the settled
high level minus the settled low level, and the edges are the 20-80% times between the two
levels of their windows. ``ibis_post_weight`` is one minus the settled swing at post code 7 over
the swing with the post tap off, which is the full post current over the main current.

The V-I runs ramp fast on purpose. A pin that moves on its own moves the centre tap of
drv_term, and the common-mode loop answers within about a nanosecond by changing the tail
current. In operation the two pins move apart and the loop sees no change. With slower sweeps
(triangles of 1 ns and more) the low-state current at a fixed voltage moved by up to 60% at ff
depending on the sweep's history, and r_out read 266 ohm on one pin. At 4 V/ns the loop keeps
its operating point, and the capacitive current C_comp dV/dt is taken out of the ramp. The
tone gives C_comp as the quadrature part of the pin admittance, fitted together with the
absorber clock's ripple at 8 and 4 GHz.

The IBIS runs took 1.46, 1.45 and 1.56 of the driver bench's 6.27, 7.31 and 7.65 CPU minutes at
tt, ss and ff in the runs that wrote the committed files.

Run-folder files
----------------

The runs leave four small text files in the bench's run folder, which ``scripts/ibis.py`` reads.
The tables start with a ``#`` comment line and a line of column names, followed by one row per
line. Units are seconds, volts and amperes, and currents count into the pin.

=======================  ====================================  ===================================
File                     Columns                               Rows
=======================  ====================================  ===================================
``ibis_vt_rising.txt``   ``time outp outn``                    every 0.5 ps over the rising window
``ibis_vt_falling.txt``  ``time outp outn``                    every 0.5 ps over the falling window
``ibis_vi.txt``          ``v_pin outp_high outp_low``          every 10 mV from -1.2 vdd to 2.2 vdd
                         ``outn_high outn_low``
``ibis_figures.txt``     ``name = value`` lines                corner, vdd, temp, the figures
                                                               above, c_comp_f, r_out_ohm,
                                                               r_fixture_ohm, v_fixture_v
=======================  ====================================  ===================================

Time in the V-t tables runs from the start of the window, 20 ps before the data edge.

The IBIS file
-------------

``make ibis`` runs the driver bench at tt, ss and ff into ``build/ibis_runs``, two corners at a
time, and then ``scripts/ibis.py``, which writes ``ibis/lugvane.ibs`` and
``ibis/lugvane_tx.ami``. Both begin with comment lines that name the generator and the run
folders. The bench exits 1 when one of its own rows is missed at a corner, so the target ignores
its status and requires ``ibis_figures.txt`` in each folder instead, which is written only after
every IBIS run has passed. The keywords are filled as follows:

* ``[Pulldown]`` holds the held-low currents and ``[Pullup]`` the held-high ones, each the mean
  of outp and outn, in 0.05 V steps from -vdd to 2 vdd of the typical supply. The pull-up
  voltage is the corner's own vdd minus the pin voltage, as IBIS requires for the min and max
  columns.
* ``[Ramp]`` gives the 0.6 ΔV over the 20-80% time of outp's single-ended edges, with R_load 50.
* Two ``[Rising Waveform]`` and two ``[Falling Waveform]`` tables hold the pins at 0.5 ps over
  the first 200 ps and at 2 ps after. The first rising and first falling tables are outp and
  outn on the rising edge, and the second ones are outn and outp on the falling edge, so each
  pair shares its time base and its difference is the differential edge.
* ``C_comp`` is the die's capacitance on each pin: the driver's own output capacitance (the mean
  of the four tone fits) and the pad and ESD capacitance. The pad is the 120 fF of the channel
  deck's pad subckt times the run's cscale, which ``scripts/ibis.py`` reads from the
  ``header.spice`` that signoff wrote into each run folder (1.0 at tt, 1.1 at ss and 0.9 at ff).
  IBIS asks for the smallest and the largest value in C_comp's min and max columns, so C_comp
  holds the tt value, then the smallest and the largest of the three corners, and
  ``[C Comp Corner]`` holds each corner's own value in the typ, min and max columns as the other
  keywords do (tt, ss, ff). The generator refuses a run whose own C_comp is half the pad or more,
  because such a run already had the pad on its pins and the pad would be counted twice.
* ``[Package]`` has R_pkg, L_pkg and C_pkg at zero in every column, with a comment above it
  saying that the pad is in C_comp and that the user's package model goes there. IBIS requires
  the keyword in every component with typ values for all three, and pyibis-ami's parser fails
  without it and needs at least one entry in it, so the zeros stay in the file.
* ``[Diff Pin]`` pairs outp with outn, with vdiff 0 V as IBIS asks for an output-only pair and
  no delay between the pins.
* ``[Algorithmic Model]`` names ``Executable Linux_gcc_64 lugvane_tx.so lugvane_tx.ami``. IBIS
  ends the platform field in 32 or 64, and pyibis-ami drops an executable line that ends
  otherwise.

The ``.ami`` file has the root ``lugvane_tx``, the reserved parameters AMI_Version 7.0,
Init_Returns_Impulse, GetWave_Exists and Max_Init_Aggressors 0, and two model-specific
parameters. ``post_code`` is an Integer In, Format Range 0 to 7, default 0, for the code the
controller trained. ``post_weight`` is a Float In with Format Corner, one value each for typ,
min and max, which pyibis-ami's parser reads and hands on at the simulation corner.

Loading the model
-----------------

``make ami`` collects ``lugvane.ibs``, ``lugvane_tx.ami`` and the 64-bit Linux library
``lugvane_tx.so`` in ``build/ibis/``, and a package team loads that folder. In their channel
simulator they select component lugvane_tx and the differential pin pair outp and outn. The
corner they pick (typ, min or max) chooses the IBIS columns and the post_weight value together,
and they set post_code to the code that the controller trained (0 turns the post tap off). In
Python the same files open as follows:

.. code-block:: python

   from pyibisami.ibis.file import IBISModel
   from lugvane import ibis

   model = IBISModel("build/ibis/lugvane.ibs")
   print(model.dll_path, model.ami_path)
   view = ibis.corner_view("build/ibis/lugvane.ibs", "ss")
   weight = ibis.ami_parameters("build/ibis/lugvane_tx.ami", "ss")["post_weight"]

``corner_view()`` parses the file with pyibis-ami and returns the swing, both edges, r_out
(the mean of the pull-down and pull-up slopes between 0.30 and 0.40 V), the fixture, the
corner's C_comp and the largest magnitude in each row of ``[Package]`` at one corner. Note that
pyibis-ami skips the waveform tables, ``[C Comp Corner]`` and ``[Diff Pin]``, so
``lugvane/ibis.py`` reads the waveforms and ``[C Comp Corner]`` itself and refuses any row it
can't read, or a corner value outside C_comp's range. pyibis-ami also references every column of
``[Pullup]`` to the typical vdd, so ``corner_view()`` does that reference itself with the
corner's own ``[Voltage Range]`` value.

Checks
------

``tests/test_ibis.py`` parses the committed files, refuses a garbled and a truncated copy, and
holds ``corner_view()`` to known answers on ``tests/cases/ibis_small.ibs``. ``make test`` runs
``make ibis-check`` after the sign-off. ``scripts/ibis_check.py`` reads ``ibis_swing_mv``,
``ibis_edge_ps`` and ``ibis_post_weight`` from the driver bench's ``command.log`` under
``build/signoff/lane/spec/driver/`` at each corner, and the driver's C_comp from
``ibis_figures.txt`` and cscale from ``header.spice`` in the same folder. It holds the committed
files to them: swing within 2%, rising edge within 1 ps, post_weight within 2%, and C_comp within
2% of the driver's C_comp plus the pad at the corner's cscale. Every row of ``[Package]`` must be
zero, so that the pad is counted once. A missing run folder, file or figure fails the check, as
does a miss, which names its corner. A failure means that the driver changed since the files
were written, and ``make ibis`` must be run again. ``--bench`` names another bench folder for
runs that write the same files.

Limits
------

* Both rising waveforms, and both falling ones, share one fixture. A tool that solves the
  switching coefficients from two waveforms under different fixtures gets no second condition
  from them.
* r_out is the single-ended slope with the other pin on the fixture. The centre tap of drv_term
  floats at signal rates, so the slope includes the other pin's back termination and the
  fixture, and it reads well above the back termination that each pin shows to a differential
  signal.
* The swing into the fixture is smaller than on the channel (156 mV against 177 mV at ss for
  the hold case's settled swing). The fixture holds the common mode at 0.35 V, and the
  common-mode loop sets the tail current, so the loop sits at another operating point on each
  load. The tail current itself was not probed.
* The V-t tables were taken at the driver's pins without the pad, while C_comp holds the pad. A
  tool that derives its switching coefficients from these tables with the whole C_comp drives
  the pad harder during the edge than the transistors do, so its edge into a load comes out
  faster than the transistor driver's. Tables taken with the pad on each pin would remove
  this, and the tone fit would then hold the pad itself.
* The tables start from .ic lines, which leave the devices' internal nodes at zero, so vb2
  starts with a small step that decays over nanoseconds. The V-t edges fall at 1.06 and
  2.06 ns and the V-I ramps start at 1.25 ns, so some of that step is in the tables. Its size
  was not measured.

Results
-------

The committed files were written by ``scripts/ibis.py`` from driver bench runs of commit af91f6d
at tt, ss and ff (``signoff sim signoff/lane.toml driver --corner tt,ss,ff -j 2`` in a worktree of
that commit), whose folders the files' first lines name. Their V-I, V-t and ramp tables are the
same, digit for digit, as those that ``make ibis`` wrote at commit 2e67685, so only the die
capacitance and the package changed. The figures below are read back from the committed files
with ``corner_view()`` and ``ami_parameters()``, and C_comp is each corner's own value.

======  ==========  ==========  ==========  ===========  =========  =========
Corner  Swing (mV)  Rise (ps)   Fall (ps)   post_weight  r_out (Ω)  C_comp
======  ==========  ==========  ==========  ===========  =========  =========
tt      224.7       7.75        7.76        0.2425       118.4      137.4 fF
ss      156.1       10.65       10.66       0.2268       104.8      148.3 fF
ff      272.2       5.98        5.94        0.2501       131.4      128.8 fF
======  ==========  ==========  ==========  ===========  =========  =========

Of each C_comp, 17.4, 16.3 and 20.8 fF are the driver's own and 120, 132 and 108 fF the pad.
The two pins' V-I tables agree to within 0.1 µA between the rails at every corner. Where the
fixture's load line crosses them, the tables give the settled V-t levels to within 3% at tt and
ss and 6% at ff. ``make ibis-check`` holds them against the sign-off's own driver bench runs at
the end of every ``make test``. Against the runs that wrote them it passed at every corner, and
it failed at every corner on the earlier files, whose C_comp lacked the pad and whose C_pkg held it.
