Planted faults
==============

Each planted fault is a slip that a designer could make in a leaf schematic or in the
controller's RTL. It is kept as a patch in tests/cases/faults/, and signoff applies it to a copy
of the project, rebuilds there and reruns the row that must catch it, at that row's corners. A
fault that crashes its bench is not caught. The product's own files never carry the fault.

=====================================  ======================  ==================================
Patch                                  Row that must fail      Bench
=====================================  ======================  ==================================
drv_slice_leg_weight.patch             model_eye_height        model (block characterisation)
absorber_interlock_missing.patch       absorber                driver
prbs_chk_zero_word.patch               logic_failures          logic
routing_adjustment_inverted.patch      route_violations        flow
=====================================  ======================  ==================================

In CI 84f8ee9 signoff's faults check reported all four caught: model_eye_height 52.87 mV at ss
(at least 60), the absorber ratio 0.372 at ss (at most 0.25), logic_failures 1 (at most 0) and
route_violations 106,953 (at most 0). Two earlier slips on the layout that were no catch are at
the end of this page.

Driver leg sized for the wrong weight
-------------------------------------

Both PMOS legs of the weight-4 leg in drv_slice (M31 on outp, M55 on outn) are drawn with the
weight-1 size, 10 fins instead of 40. The PMOS legs are the current sources, so every slice,
main and post, then sources 4 of its 7 units. The model bench characterises the driver, so the
model receives the smaller swing and its eye closes below the row at ss.

We first tried the same slip on an NMOS tail (tail4 at the weight-1 size of 8 fins, and at 4
and 2 fins), and on the weight-1 tail drawn at the weight-4 size. None of them failed a model
row. The common-mode loop raises vbn until the tails sink whatever the PMOS legs source, so a
tail slip moves the common mode (383 to 457 mV at ss with tail4 at 8 fins) and the model eye
only drops to 73 mV. Those runs were made with the model bench at ss on the cells before the
absorber's rework.

In CI eef7d54 signoff's faults check reported this fault caught by model_eye_height: 52.87 mV
at ss against at least 60, with 105.92 mV at ff the highest of the three corners. The clean
model eye in the same run is 131.3, 92.3 and 171.6 mV at tt, ss and ff.

Absorber interlock left out
---------------------------

The gates of M77 to M80, which hold each select until the other has switched, are tied to vss,
so each select follows the flip-flop alone. This is the absorber before its interlock was
drawn, and the swaps then leave both join switches off for a few picoseconds. With the patch,
the driver bench at ss gave a peak vb2 excursion of 17.66 mV with the absorber on against
47.48 mV off, a ratio of 0.372 against the row's 0.25 (driver bench at ss on a patched copy of
the cells of this commit, run outside signoff's fault check).

In CI eef7d54 signoff's faults check reported this fault caught by the absorber row: 0.372 at
ss against at most 0.25, where the clean cells give 0.174.

PRBS checker blind to an all-zero word
--------------------------------------

prbs_chk flags only an all-one word as stuck and drops its all-zero check. After link-up a slicer
stuck at zero then counts its bits as errors on a lane that still looks locked, so loss of lock
(cause 9) is never raised. On a patched copy the logic bench's stuck_slicer case failed with no
cause within 256 words and the link still up, and the other 13 cases passed (failures = 1,
logic bench on a patched copy of this commit, run outside signoff's fault check). The row is
logic_failures, so the fault needs only ``make logic``. In CI 31db81d signoff's faults check
reported it caught by logic_failures (1 failure against at most 0), and in the same run the
leg-weight fault gave 50.3 mV at ss and the interlock fault 0.372 at ss, both caught.

Routing adjustment inverted
---------------------------

The lane block gets a global routing script of its own (flow/lane/fastroute.tcl, named by
FASTROUTE_TCL in flow/lane/config.mk) that was meant to keep 15% of every routing layer free for
late buffers, but writes the share to keep, 0.85, where the router takes the share to remove.
Only 15% of each layer is left, and the lane block's global routing stops with overflow, which
the flow bench counts as route violations. The bench then runs no top, prints the lane's slacks
from its clock tree step with placement parasitics, and prints no controller setup or hold slack,
so those rows fail for want of a figure as well. The flow gives up after two congestion passes
(failure notes, Layout fault in global routing), so the rerun ends in minutes. On a patched copy
at commit 766f503 the rerun gave 10,738 route violations (M2 3,986, M3 3,044, M4 2,540, M5
1,168), all of them the lane's global routing overflow, in 9.8 CPU minutes and 7.2 minutes of
wall time on four threads under load. The patch first went into the top's configuration, and in
CI 84f8ee9 that rerun took 13.8 minutes and gave 106,953 route violations.

Earlier layout slips
--------------------

Two slips were tried on the flow before this one, and neither is a catch.

1. The word clock created on the output pin of its counter flop, instead of on the gate behind
   it. The flow's notes say that this stops the tree builder, but here the clock tree was built
   and the flow went on, so no row that passes without the slip would fail with it (flow run on
   a patched copy, stopped after the clock tree).
2. Routing capped at M4, as for a block under a top-level grid. The flow refuses the clock
   routing layers under that cap at the floorplan, so the flow bench exits without figures.
   Signoff counts a crashed bench as no catch. In CI 31db81d its faults check failed on this
   entry before that question arose, because route_violations also failed without the fault
   (the flow bench stopped on its antenna count, failure notes under Controller layout). The
   entry was then taken out, and fault_layout stood in signoff/pending until the routing
   adjustment above replaced it.

These two were tried while the setup and hold rows were still open.

