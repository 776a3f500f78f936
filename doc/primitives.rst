Primitives library
==================

Design
------

Each primitive is a Python class in ``katrim/primitives/``, one file a
primitive, that takes its sizes and draws one cell. Drawing runs Magic in
batch twice. The first run asks Magic's sky130 device generator
(``magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8`` or
``pfet_01v8``) for each distinct single-finger device and saves it. The
generator reads the terminals of that device back from its ``.mag`` file
and computes placement and wiring. The second run places the devices,
paints the wiring, tap rings and port labels, and writes the ``.mag`` and
GDS. Coordinates are whole 5 nm units, so every shape is on the
manufacturing grid.

Every device is a single finger with its gate contact on one side. The
source and drain strips leave the device on the other side in metal1 and
drop through via1 onto horizontal metal2 buses. Straps between bus groups
run vertically in metal3. Every group of devices sits inside a closed tap
ring of 0.41 um diffusion with a continuous contact row, a p-tap ring on
vss around nfets and an n-tap ring on vdd, inside an n-well, around pfets.
The rings come from ``katrim/primitives/guard_ring.py``, which also names
the box inside each ring as a device group for the guard-ring rule.

The gencell devices leave metal1 islands below the minimum area of rule
met1.6, so every gate pad and strip is extended or merged by the wiring.

Sizes are checked before Magic starts. A size that is not a number, not
positive, off the 5 nm grid or below the device minimum (0.42 um width,
0.15 um length) raises ``SizeError``. Magic runs with standard input from
``/dev/null`` and a watchdog of 120 s, because a malformed command can
make it spin forever. A run that stops early, reports a Tcl error or
leaves out its GDS raises ``LayoutError``.

Building
--------

``python3 -m katrim.build`` builds every test cell listed in
``katrim/cells.py``, one run folder a worker under ``build/runs/``. It
copies the GDS to ``build/layout/`` and the ``.mag`` views to
``build/mag/``, and writes the cell's device groups beside the GDS as
``build/layout/CELL.groups.toml``. ``make netlists`` netlists each
schematic in ``xschem/`` into ``build/schematic/`` in xschem's LVS mode.
``make checks`` runs the guard-ring rule on every test cell and the two
checks of the capacitor array on its extracted netlists.

Common-centroid input pair
--------------------------

``CommonCentroidPair(name, width, length, rows=("ABBA", "BAAB"), kind="nfet")``
draws devices A and B as fingers of ``width`` by ``length`` in two rows,
with one dummy finger at each end of each row. Each row must hold equal
numbers of A and B fingers at equal mean positions, or the generator
raises. The lower row is the mirror image of the upper one about the
routing channel between them. Every finger is its own diffusion with the
same drain area and perimeter, and the sources of all fingers are joined
as one net in metal. Instances are named by row, letter and column
(``upper_A1``, ``lower_B1``, ``upper_D0`` for a dummy).

The channel holds seven metal2 tracks. From the top they are drain A and
source and drain B for the upper row, a body shield, then drain A, source
and drain B for the lower row. An upper A drain reaches the first track
and an upper B drain the third, while in the lower row the order is
reversed, so A and B drains run the same total length of metal1 and
cross the same buses. The dummies have gate, source and drain tied to the
tap ring.

The balance of the two drains after extraction is given under
`Balance of matched nets`_ below.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - gate_a, gate_b
     - gates of A and B
   * - drain_a, drain_b
     - drains of A and B
   * - source
     - shared source of both sides
   * - vss
     - body and tap ring (vdd for a pfet pair)

Latch pair
----------

``LatchPair(name, nfet_width, pfet_width, length)`` draws two
cross-coupled inverters, side B the mirror image of side A. The nfets sit
in a p-tap ring with their drains toward the axis and their sources on
the ring. The pfets sit in an n-tap ring above, mirrored about the channel
between the rings. Drains and gates rise across the rings in metal2, and
the two cross connections run in metal3 in the channel. The cross
connections are on two tracks, so out_a and out_b differ in wiring by one
track position, which leaves them 0.08% apart after extraction (see
`Balance of matched nets`_). The pfet sources are separate ports so that
one latch tail device can feed each side, as the double-tail latch needs.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - out_a, out_b
     - latch outputs, each driving the other side's gates
   * - supply_a, supply_b
     - pfet sources of side A and side B
   * - vdd
     - n-well and its tap ring
   * - vss
     - nfet sources, body and tap ring

Cross-coupled device pair
-------------------------

``CrossCoupledPair(name, width, length, kind="nfet")`` in the same file
draws the other form of the latch pair, two devices of one kind whose
gates sit on each other's drains. It is the regenerative pair that can be
stacked above the input pair of the preamp, where its outputs are the
preamp outputs dp and dn.

Side B is side A turned by a half turn about the centre of the cell, so
every shape of out_b is the image of a shape of out_a. Device A has its
gate contact above and its source leaving below, and device B the
reverse. out_a runs in one metal2 track below the row from the drain of A
to the gate of B, and out_b in the matching track above the row from the
drain of B to the gate of A. source_a leaves on a metal2 track to the
left below the row and source_b to the right above it. One tap ring
encloses both devices.

A mirror image about the vertical axis cannot balance the two outputs,
because each cross connection must pass the axis, and a shape on the axis
is its own mirror image. The first form of this generator ran both
crossings in metal3 on two tracks, like the inverter pair, and left out_b
about 2% heavier than out_a. When the pair sits in a mirror-symmetric
floor plan, the cells above and below it see out_b and out_a
respectively, so the block around it should treat both sides of the row
alike.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - out_a, out_b
     - drains, each driving the other side's gate
   * - source_a, source_b
     - sources of side A and side B
   * - vss
     - body and tap ring (vdd for a pfet pair)

Reset switch set
----------------

``ResetSwitches(name, width, length, count=2, fingers=1)`` draws ``count``
pfet switches of ``fingers`` single-finger devices each, with one common
gate and every source on vdd. Fingers are placed in passes that reverse
direction on every other pass, so with an even finger count all switches
share one centroid along the row.

The sources drop onto a vdd track below the node tracks, which runs out
to both sides of the ring.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - gate
     - common gate
   * - node0 ... node(count-1)
     - the reset nodes, one drain bus each
   * - vdd
     - sources, n-well and tap ring

Nfet switch
-----------

``NfetSwitch(name, width, length, fingers=1, reset_fingers=0)`` draws
``fingers`` nfets of ``width`` by ``length`` in one row, each its own
device with its own drain diffusion. A bit switch of weight 2^k is 2^k
fingers of the unit switch, so its off-state drain capacitance grows with
the bit. Shared drains would give a two-finger switch the drain of one.
The last ``reset_fingers`` fingers take their gate from a second track,
``reset``, which is how a bit returns its plate to vss through one of its
own fingers while the clock is low. Gate tracks run above the row, and
the source and drain tracks below it. The cell sits in a p-tap ring on
vss.

The core of the switch, without its ring, is what other cells place. Its
finger pitch can be widened to a larger cell pitch, and its source track
can be left out where the caller ties the sources itself.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - gate
     - gate of the fingers that are not reset fingers (absent when every finger is one)
   * - reset
     - gate of the reset fingers (absent without them)
   * - drain, source
     - the switched nodes
   * - vss
     - body and tap ring

Guard rings
-----------

``draw_ring(canvas, inner, kind, group=None, bare_top=False)`` draws a
closed ring of tap diffusion 0.41 um wide around the box ``inner``, with
local interconnect, a contact row and metal1 along all four sides. A
``ptap`` ring is a substrate ring for vss. An ``ntap`` ring also paints
the n-well over itself and everything inside, for vdd. With ``bare_top``
the top side keeps its diffusion, local interconnect and contacts but no
metal1, so metal1 wires can cross it, as the drains of the capacitor
array's switches do.

``GuardRing(name, content, margin=0.5)`` is the test cell of the rings. It
draws the core of another primitive, an nfet switch or a reset switch set,
inside the ring its devices need, ``margin`` um clear of it, and carries
the core's body track out to both sides of the ring.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - the content's ports
     - as the content's core has them
   * - vss or vdd
     - the ring, and the body track of the content

Extraction and LVS cannot see a missing ring, so a rule script in KLayout
Python, ``katrim/checks/guard_ring_rule.py``, checks each cell's GDS
against its device groups. A transistor gate is poly over diffusion, an
nfet outside n-well and a pfet inside. Each group needs at least one gate
of its kind and none of the other. Its gates must all lie in the hole of
one merged ring of p-tap (nfet) or n-tap in n-well (pfet), and that ring
must hold contacts along each side, with no stretch longer than 1.0 um
without one. Every gate of the cell must belong to some group. The rule
does not check which net a ring is tied to, which LVS does. A missing or
unreadable GDS or group list, an empty list, or a group with a wrong key
ends the run with exit code 2.

Finger capacitor array
----------------------

``FingerCapArray(name, finger_length, spacing=0.14, finger_width=0.14,
plate_fingers=2, edge_fingers=4, switch_width=0.42, switch_length=0.15,
reset_share=0.0)``
draws the trim bank of one preamp output: six binary-weighted runs of
metal2 finger units on one top plate, each run over its own nfet switch.

A unit is ``plate_fingers`` plate fingers, each between two top-plate
fingers, a metal2 piece under them that joins the plate fingers, and one
switch finger directly below. The unit pitch, 1.12 um with two plate
fingers, matches the switch pitch, so every unit sees the same top plate,
the same neighbours, the same piece and the same switch. The top fingers
hang from a spine. Each gap between fingers looks down onto the unit's own
piece, and the gap on the unit's left onto its run's drain track, which
starts one spacing left of the run for that reason. Bit k is one run of
2^k units over a switch of 2^k fingers, and its drain track is the plate
net. The last fingers of each run take their gate from a reset track of
their own, so that the bit can return its plate to vss while the clock is
low. With ``reset_share`` at 0 each bit has one reset finger. A positive
share gives bit k that share of its 2^k fingers, rounded half to even as
Python's ``round`` does, and at least one, so the sizing study's share of
0.125 gives 1, 1, 1, 1, 2 and 4 reset fingers to bits 0 to 5. Bit 0's
only finger is always its reset finger, and it has no gate track. The
reset track reaches only the reset fingers, because it is driven on every
cycle.

The MSB fills the lower row. Bits 1, 3, 4, 2 and 0 fill the upper row, in
the order whose worst code step moves least under a linear gradient along
the rows, and the upper row is the lower row's mirror image about the
spine, so the spine has fingers along both edges. The lower row is padded
with top-plate fingers to the upper row's width. Runs are parted by
``edge_fingers`` extra top-plate fingers.

The sources of the switches land through contacts on the side of the
p-tap ring that faces the array. That side is bare of metal1, so that the
drains rise through it to their tracks. A metal3 link outside the rings
joins the two rings on vss. Dummy fingers on the net ``dummy`` flank the
outer top fingers of both rows, and run out at the spine to a ring round
the whole array, which keeps 5 um from the plates at the sides.

The plan asks for a common-centroid order. The first form of this
generator, drawn on this landing and not kept, split each bit into two
mirrored runs about bit 0 in the middle, joined them by nested metal3
buses under the array and placed the switches in a row below. Its
top-to-plate ratios were right, but the buses ran side by side and the
switch connections crossed them, and one metal2-over-metal3 crossing
extracts 50 aF. Plate-to-plate couplings reached 2.3 fF, and the load DNL
from the whole extracted network (below) was +2.05 steps at code 31 to
32. With one run a bit no plate crosses or runs beside another. A second
form held all runs in one row 75 um long, and its spine, with open field
on one side, carried 4.8 fF to vss on the top plate. Folding the runs
into two rows about one spine brought that to 2.2 fF. The review of these
changes is in ``doc/design_review.rst`` (CR12 to CR20).

``finger_length`` sets the unit. ``unit_estimate_ff()`` estimates the unit
from the kit's metal2 sidewall coefficient in the nominal Magic
extraction style, 50 aF for each um of facing edge divided by the spacing
plus 0.3 um. The two plate fingers give four sides of the finger length
and four ends across one spacing, the three gaps inside the unit look
down the finger length onto the piece, and the gap on its left onto the
drain track. A finger length of 0.74 um gives 0.421 fF.
``length_for(unit_ff, spacing_um, width_um)`` returns the finger length
on the 5 nm grid whose estimate is nearest a given unit, 1.525 um for the
sizing study's unit of 0.77 fF. The same coefficient gives 1.74 fF for
six 5 um metal2 fingers at 0.42 um, where a planning probe extracted
1.65 fF.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - top
     - the top plate, on the spine, to dp or dn
   * - plate0 ... plate5
     - the drain track of each bit's switch, which is that bit's plate
   * - gate1 ... gate5
     - the gate track of each bit's fingers other than its reset fingers
   * - reset0 ... reset5
     - the gate track of each bit's reset fingers (bit 0 has no other finger)
   * - dummy
     - the dummy ring, tied to a fixed net by the cell that places the array
   * - vss
     - sources of the switches, body and tap rings

LVS does not see the capacitors. Magic extracts no device from metal
fingers, and the schematic of the array holds only its switches, so a
plate cut off from its fingers still matches. The ``msb_plate_stubs_lifted``
fault in ``signoff/comparator.toml`` does exactly that, passes LVS, and is
caught by the two checks below, which stand in for LVS on the plates.

Checks on the extracted array
-----------------------------

``make ratios`` extracts the three arrays with ``signoff extract`` and
runs two checks on each netlist.

``katrim/checks/capacitor_ratio.py`` sums the extracted coupling from the
top plate to each plate, takes the mean unit as their sum over 63, and
holds each bit within 2^k units plus or minus one sixth of the DNL target
of the sizing study (0.25 step, so 0.0417 unit of coupling). It is a
check of structure. One unit of coupling moves the load step by about
1.6 steps at this plate load, so the DNL itself is held by the second
check. The dummy ring may couple at most 1 fF to the top plate, half the
2 fF of wiring that the sizing probe carried on each preamp output, and to
any plate at most 0.0417 times the unit plus the plate wiring that the
sizing took (0.14 fF), since extra capacitance on an open plate moves its
bit's step by about that capacitance over the plate's whole load, in
units.

``katrim/checks/bank_dnl.py`` solves the whole extracted capacitance
network at every code. The top plate is driven, every other net is held,
and each open plate floats on its couplings and on the zero-bias drain
junction of its switch, from the extracted drain area and perimeter and
the kit's tt parameters. The load on the top plate is taken at each of
the 64 codes, and the DNL of each step against the mean step must stay
within 0.25 step. It also reports the load that each open plate carries
a unit, and the top plate's load to everything but its plates.

The second check was compared with an ngspice small-signal run of the
extracted array, ``katrim/probes/bank.py``, which drives one copy of the
array a code at 1 MHz with the set bits' switches on.
``tests/test_bank_dnl.py`` runs it at nine codes and holds the DNL of the
four steps it covers within 0.03 step of the network's, and the mean step
within 15 %. A run of the probe at those codes on this landing's
caparray_l0p74 gave a DNL of -0.011, +0.056, +0.048 and -0.045 step for
the steps from codes 0, 7, 15 and 31, against -0.012, +0.061, +0.052 and
-0.049 from the network, and a mean step of 0.139 fF against 0.152 fF.
ngspice also sees the switches' gate overlap and their junctions at bias.

.. list-table:: Checks of the extracted arrays (``make checks`` on this landing, all three arrays)
   :header-rows: 1

   * - figure
     - caparray_l0p5
     - caparray_l0p74
     - caparray_l1p525
   * - unit, extracted (fF)
     - 0.3164
     - 0.4211
     - 0.7705
   * - unit from the sidewall formula (fF)
     - 0.3155
     - 0.4208
     - 0.7697
   * - worst ratio DNL (step)
     - -0.0030
     - -0.0021
     - -0.0008
   * - dummy ring to top (fF)
     - 0.381
     - 0.489
     - 0.843
   * - dummy ring to a plate, largest (fF)
     - 0.0144
     - 0.0144
     - 0.0144
   * - worst load DNL (step, code 11 to 12)
     - +0.140
     - +0.129
     - +0.102
   * - mean load step (fF)
     - 0.0944
     - 0.1517
     - 0.3882
   * - open plate load a unit (fF)
     - 0.746 to 0.822
     - 0.750 to 0.826
     - 0.760 to 0.837
   * - top plate load besides its plates (fF)
     - 1.82
     - 2.20
     - 3.39

The open plate carries about 0.75 fF a unit: 0.30 fF of zero-bias drain
junction, 0.14 fF inside the kit's device layout, and the rest wiring. The
sizing took 0.362 fF of switch and 0.14 fF of wiring, 0.50 fF in all, so
the drawn bank's step is smaller than the sized one, and the top plate
carries 2.2 fF where the sizing probe carried 2 fF of wiring on dp.
Findings CR12 and CR14 of the design review follow this up in the
comparator.

caparray_l1p525 draws the sizing study's unit with its reset share. Its
longer top fingers couple more to vss and to the dummy ring, so its top
plate carries 3.39 fF besides its plates, where the sizing study's
``bank_top_cap`` takes 2.2 fF.

Balance of matched nets
-----------------------

Each matched pair of nets is compared after extraction by
``katrim.checks.extracted``. It sums the wiring capacitance that Magic
extracts on each net and the zero-bias junction capacitance of every
drain and source diffusion on it, from the extracted area and perimeter
and the kit's cj, cjsw and cjswg at tt for each device kind. Gate
capacitance is left out, so the relative figures below are larger than
those of the whole node. ``tests/test_extracted.py`` holds each pair
within 1% of each other, and prints the figures below. They come from
``python3 -m pytest -s tests/test_extracted.py`` on the landing that
re-routed the cross-coupled pair.

.. list-table:: Load of matched nets, tt, zero junction bias
   :header-rows: 1

   * - cell
     - nets
     - wiring a, b (fF)
     - junction each (fF)
     - difference a - b
   * - pair_w4_l0p15
     - drain_a, drain_b
     - 6.6706, 6.6698
     - 2.7511
     - +0.008%
   * - pair_w8_l0p5
     - drain_a, drain_b
     - 8.1092, 8.1083
     - 5.4170
     - +0.007%
   * - latch_w1_l0p15
     - out_a, out_b
     - 3.8074, 3.8028
     - 1.8536
     - +0.082%
   * - latch_w2_l0p15
     - out_a, out_b
     - 4.7619, 4.7549
     - 3.6284
     - +0.084%
   * - cross_w1_l0p15
     - out_a, out_b
     - 1.2497, 1.2497
     - 0.6878
     - 0.000%
   * - cross_w2_l0p15
     - out_a, out_b
     - 1.5603, 1.5603
     - 1.3542
     - 0.000%

The first form of the cross-coupled pair, with both crossings in metal3,
was measured by the same test before it was re-routed. out_a and out_b of
cross_w1_l0p15 carried 2.572 and 2.633 fF, 2.33% apart, and those of
cross_w2_l0p15 3.548 and 3.614 fF, 1.86% apart.

The difference is referred to the input by hand. A node that is larger
by a fraction dC/C charges more slowly, like a device whose current is
smaller by the same fraction, and a gate difference of (I/gm)·dC/C on
that device cancels it. In the double-tail latch the inverter pair's
outputs are charged by the latch tail pfets, which are gated by dp and dn
and conduct at a small overdrive when regeneration starts. I/gm of those
pfets is then at most about 100 mV (0.2 V of overdrive in the square law,
and about 35 mV in weak inversion). The latch offset at dp and dn is
divided by the preamp gain, about 9 in the plan's probe decks.

.. list-table:: Input-referred offset from the extracted imbalance
   :header-rows: 1

   * - cell
     - dC/C
     - offset at dp and dn
     - at the input
   * - latch_w1_l0p15
     - 0.082%
     - 82 uV
     - 9 uV
   * - latch_w2_l0p15
     - 0.084%
     - 84 uV
     - 9 uV
   * - cross_w1_l0p15, first form
     - 2.33%
     - 2.3 mV
     - 0.26 mV
   * - cross_w2_l0p15, first form
     - 1.86%
     - 1.9 mV
     - 0.21 mV

The inverter pair stays as drawn, since its 0.08% is well inside the 1%
that would call for a change. The cross-coupled pair is meant to sit on
dp and dn themselves, where its imbalance adds to the preamp outputs
without the gain in between. There, 0.061 and 0.067 fF would each be
about 1.2 mV by the plan's figure of about 1 mV for 0.05 fF between dp
and dn. That is why the pair was re-routed, and it now extracts equal to
the last digit.

The extracted wiring capacitance was compared once with a hand
calculation in ``tests/test_wiring.py``. A metal3 track of 20 by 0.3 um
with its tap ring 10 um away, beyond the extraction halo, is drawn and
extracted by ``signoff extract``. The hand value from the area and
fringe capacitance of metal3 in the kit's Magic extraction rules (12.37
aF/um2 and 40.99 aF/um) is 1.738 fF, and the extracted value is the same
to four digits. The test holds them within 5%, and a value of half or
twice the hand value fails it.

Test cells
----------

Each test cell has a layout from its generator and a schematic drawn apart
in ``xschem/``. The areas are the figures of ``signoff run
signoff/comparator.toml --only drc,lvs,pex`` on this landing, where all
seventeen passed DRC, LVS and extraction. The reset switch sets are larger
than on the landing before, because their sources now drop onto a vdd
track inside the ring.

.. list-table::
   :header-rows: 1

   * - cell
     - primitive and sizes
     - area (um2)
   * - pair_w4_l0p15
     - input pair, four fingers of 1/0.15 um a side (4/0.15 um)
     - 127.6
   * - pair_w8_l0p5
     - input pair, four fingers of 2/0.5 um a side (8/0.5 um)
     - 178.1
   * - latch_w1_l0p15
     - latch pair, nfet 1/0.15 um, pfet 2/0.15 um
     - 100.0
   * - latch_w2_l0p15
     - latch pair, nfet 2/0.15 um, pfet 4/0.15 um
     - 126.5
   * - cross_w1_l0p15
     - cross-coupled nfet pair, 1/0.15 um a side
     - 44.3
   * - cross_w2_l0p15
     - cross-coupled nfet pair, 2/0.15 um a side
     - 52.3
   * - reset_w1_l0p15
     - two reset switches of 1/0.15 um
     - 36.9
   * - reset_w2_l0p15
     - two reset switches of two 1/0.15 um fingers
     - 53.9
   * - switch_w0p42_l0p15
     - nfet switch, one finger of 0.42/0.15 um
     - 17.0
   * - switch_w4_l0p15
     - nfet switch, four fingers of 1/0.15 um, the last on the reset gate
     - 38.2
   * - caparray_l0p5
     - capacitor array, 0.5 um fingers (0.316 fF unit), over its switches
     - 557.4
   * - caparray_l0p74
     - capacitor array, 0.74 um fingers (0.421 fF unit), over its switches
     - 581.1
   * - caparray_l1p525
     - capacitor array, 1.525 um fingers (0.770 fF unit), over its switches
       with a reset share of 0.125
     - 658.3
   * - ring_nfet_m1
     - p-tap ring 1 um round one nfet switch finger of 0.42/0.15 um
     - 26.3
   * - ring_nfet_m2
     - p-tap ring 2 um round an nfet switch of two 2/0.15 um fingers
     - 70.9
   * - ring_pfet_m0p5
     - n-tap ring 0.5 um round one pfet reset switch of 0.42/0.15 um
     - 23.5
   * - ring_pfet_m2
     - n-tap ring 2 um round two pfet reset switches of two 1/0.15 um fingers
     - 107.7
