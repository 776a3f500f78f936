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
``build/mag/``. ``make netlists`` netlists each schematic in ``xschem/``
into ``build/schematic/`` in xschem's LVS mode.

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

The drain balance is checked after extraction by
``katrim.checks.extracted``, which sums the wiring capacitance that Magic
extracts on each drain and the zero-bias junction capacitance of the
drain diffusion, from the extracted area and perimeter and the kit's cj,
cjsw and cjswg at tt. ``tests/test_extracted.py`` holds the two drains of
pair_w4_l0p15 within 1% of each other. The test's figures on the landing
that added the check are given below.

.. list-table:: Drain load of pair_w4_l0p15, tt, zero junction bias
   :header-rows: 1

   * - net
     - wiring (fF)
     - junction (fF)
     - total (fF)
   * - drain_a
     - 6.671
     - 2.751
     - 9.422
   * - drain_b
     - 6.670
     - 2.751
     - 9.421

The junction figure was compared once with simulation for one device of
1/0.15 um with the extracted 0.29 um2 and 2.58 um of drain diffusion. The
hand value from the kit's parameters is 0.688 fF, and the junction
capacitance that ngspice reports for the same device is 0.687 fF.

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
track position. The pfet sources are separate ports so that one latch
tail device can feed each side, as the double-tail latch needs.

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
stacked above the input pair of the preamp. The row, gate jogs, risers and
metal3 crossing follow the inverter pair, and one tap ring encloses both
devices. The sources leave on metal2 tracks to either side.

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

Test cells
----------

Each test cell has a layout from its generator and a schematic drawn apart
in ``xschem/``. The areas are the figures of ``signoff run
signoff/comparator.toml`` on the landing that added the cells, where all
eight passed DRC, LVS and extraction.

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
     - 49.1
   * - cross_w2_l0p15
     - cross-coupled nfet pair, 2/0.15 um a side
     - 57.0
   * - reset_w1_l0p15
     - two reset switches of 1/0.15 um
     - 33.7
   * - reset_w2_l0p15
     - two reset switches of two 1/0.15 um fingers
     - 49.1
