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
=====================================  ======================  ==================================

The layout fault is not planted yet. Its two attempts are at the end of this page.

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

Layout fault, not planted
-------------------------

Two slips were tried on the flow and neither is a catch.

1. The word clock created on the output pin of its counter flop, instead of on the gate behind
   it. The flow's notes say that this stops the tree builder, but here the clock tree was built
   and the flow went on, so no row that passes without the slip would fail with it (flow run on
   a patched copy, stopped after the clock tree).
2. Routing capped at M4, as for a block under a top-level grid. The flow refuses the clock
   routing layers under that cap at the floorplan, so the flow bench exits without figures.
   Signoff counts a crashed bench as no catch. In CI 31db81d its faults check failed on this
   entry before that question arose, because route_violations also failed without the fault
   (the flow bench stopped on its antenna count, failure notes under Controller layout). The
   entry was then taken out, and fault_layout stands in signoff/pending.

A slip that routes and leaves violations or negative slack on a row that passes without it is
still to be found. The setup and hold rows are open, so only route_violations can catch one now.

