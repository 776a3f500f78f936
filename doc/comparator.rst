Comparator schematic
====================

Design
------

The comparator is the plan's double-tail design, drawn in xschem under
``xschem/comparator/`` with the sizes of the sizing study
(``doc/sizing.md``). A two-inverter clock buffer drives the preamp's tail,
its resets and its equalizers, and a pulse started by the clock's falling
edge resets the deselected trim plates. The dynamic preamp integrates the
input on the input pair's drains, drain_p and drain_n, and a stacked
cross-coupled nfet pair regenerates their difference onto dp and dn. The
latch, whose tail pfets are gated by dp and dn, regenerates it to full
swing on xp and xn, and the output stage drives outp and outn and holds
them through the reset phase. Two trim banks load the input drains, one
on each side, and a decoder selects the side before the banks.

Every device is an nfet_01v8 or a pfet_01v8 of the kit, and the schematic
holds no other element. The finger capacitors of the trim banks are metal,
which neither the netlister nor LVS sees, so the schematic's banks hold
only their bit switches. The pre-layout netlist described below adds the
capacitors from the extracted array.

The subcircuit's ports are in the order of the table below, with trim[5]
first among the trim bits.

.. list-table:: Ports
   :header-rows: 1
   :widths: 18 14 68

   * - port
     - direction
     - function
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     - substrate and ground
   * - clk
     - input
     - reset while low, evaluate while high
   * - inp, inn
     - input
     - differential input about vdd/2
   * - trim[5:0]
     - input
     - trim magnitude, binary
   * - trim_sign
     - input
     - high selects bank p, which moves the trip point up
   * - outp, outn
     - output
     - decision, outp high when inp is above inn after trim, held through
       the reset phase

Stages
------

Each stage is its own schematic and symbol, and ``comparator.sch`` joins
them. The nets between stages keep the names of the sizing study's probe
comparator, such as drain_p, dp and xp, and a bench probes them as
``xdut.dp``.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - schematic
     - contents
     - placed by
   * - clock_buffer
     - two inverters from clk to clock_bar and clock_buffered, three
       inverters of 0.3 um length and a NAND that give pulse_bar, and the
       inverter that drives plate_pulse
     - nfet switch cell and reset switch set
   * - preamp
     - tail, input pair, stacked pair, nfet drain resets, the pfet and
       nfet equalizers of the input drains, the pfet resets of dp and dn
       and their equalizer
     - common-centroid pair (input pair), cross-coupled pair (stacked
       pair), nfet switch cell, reset switch set
   * - latch
     - cross-coupled pfets at vdd, the tail pfets latch_tail_p and
       latch_tail_n next to the outputs, cross-coupled nfets and reset
       nfets
     - cross-coupled pair, reset switch set, nfet switch cell
   * - sr_latch
     - drive inverters and buffers, the output pull-up and pull-down
       devices, and the weak holding pair
     - nfet switch cell and reset switch set
   * - trim_decode
     - select_pK is trim[K] AND trim_sign and select_nK is trim[K] AND
       NOT trim_sign, each a NAND and an inverter, and for bits 0 to 2
       the NAND of the inverted select and pulse_bar, which keeps the
       reset fingers on while the bit is selected or the pulse is on
     - nfet switch cell and reset switch set
   * - trim_bank
     - one instance of the capacitor array cell caparray_l1p525, its top
       plate on the input drain and its dummy ring on vss
     - finger capacitor array
   * - inverter, nand2
     - the decoder's gates, every device 0.42 um wide except the
       inverter's 0.84 um pfet
     - nfet switch cell and reset switch set

Four pfets have a source that is not on vdd, the equalizers of the input
drains and of dp and dn and the two latch tails. The reset switch set puts
its sources on vdd and the latch pair generator puts its pfets' gates on
the other output, so none of the generators places these four yet. The
layout's pending row carries them.

The latch tail devices are ``XMlatch_tail_p`` and ``XMlatch_tail_n`` in
the latch subcircuit, so the latch-tail fault's patch can find them by
name.

The schematic departs from the sizing study in three places.

- The input pair has four fingers of 6 um a device, in the
  common-centroid generator's rows ABBA over BAAB, where the study took
  six of 4 um. The generator places each device's fingers in two rows at
  equal mean positions, which three fingers a row do not allow. Of the
  finger counts that it places, four gave the fastest decision (see
  Results).
- The decoder's gates are drawn at the sizes above. The study tied each
  switch gate to a supply, and the gates only switch when the code
  changes.
- The pulse NAND's internal net is pulse_nand_middle, where the study's
  probe calls it pulse_nand_mid.

``tests/test_comparator_schematic.py`` holds every other device of the
netlisted schematic to the study's probe: model, terminals, width, length
and fingers. It also checks the pins, the reset fingers of each bit, the
plate-reset line on bits 3 to 5 and the decoder's inputs.

The plan's first form had a NAND SR latch with an inverter on each
output. The revised plan replaced it with the direct drive and holding
pair drawn here, which the sizing study measured, and this schematic
follows the revised plan.

Trim bank
---------

Each bank is the capacitor array cell caparray_l1p525, drawn for the
study's 0.77 fF unit (``doc/primitives.rst``). Bit k has 2^k switch
fingers of 0.42/0.15 um, and an eighth of them, at least one, take the
bank's reset input. The fingers of bits 3 to 5 take plate_pulse, and those
of bits 0 to 2 take their own NAND from the decoder. The other fingers take
the decoded select line.

Unit and step target
~~~~~~~~~~~~~~~~~~~~

On the pre-layout netlist the trim bench puts the largest step above the
plan's 0.75 mV target at ff_hot and ff_cold (``doc/benches.rst``, Trim
bench). Small codes take larger steps than large ones, because each
selected unit adds to the drain's load and lowers the sensitivity, and the
largest step is about 1.27 times the mean step at every corner.

A unit 14 % smaller was tried in this issue's work as caparray_l1p36, with
fingers of 1.36 um. Its trim bench met the step target, with 0.744 mV at
ff_hot, and DNL of 0.22 to 0.26 steps. On the calib bench's 40 fixed
samples at ss_cold, however, sample 30, whose offset is -17.5 mV, kept
only 16.8 mV of range toward zero, against 20.7 mV on the nominal sample,
and missed trim_cover by 0.70 mV. The range of a sample shrinks as its
offset grows, since the offset unbalances the pair whose gain the trim
acts through. Those runs were ``signoff sim`` runs of the trim and calib
benches with that cell, which were not kept. trim_cover is a row of the
specification and the step a design target, so the bank keeps the
study's unit. The project goal on the step waits on the pending list
(row katrim:bench:trim_transfer). The residual row is judged on noiseless
decks, where a search leaves at most about one step. The step target
guards the noise budget of the calibration's majority vote (RV12), which
the calibration routine has to set again for the larger step.

Pre-layout netlist
------------------

``make prelayout`` extracts the array with ``signoff extract`` and writes
``build/prelayout/comparator.spice``, the schematic's netlist in which the
array's subcircuit is the extracted one, with its coupling, plate and
top-plate capacitance (design review DR5). ``katrim/prelayout.py`` refuses
a netlist whose array is missing, defined twice or whose ports differ
between the two views.

Magic extracts one device a switch finger, 63 in each bank, and with them
every bench took about twice as long as on the schematic (105 against
59 s for the power bench at tt). The pre-layout netlist therefore gives
each set of fingers whose nets, model and parameters all agree as one
device with ``m``, as the schematic does. The power bench gave the same
491.35 uW at tt both ways and took 58 s.

Every bench runs on the pre-layout netlist, which the configuration names
in ``comparator_netlist`` and signoff judges as each row's schematic item,
because the schematic's own netlist has no plate capacitance, so its trim
codes move nothing and its decision time is optimistic. ``signoff sim``
with ``-D comparator_netlist=build/schematic/comparator.spice`` runs a
bench on the schematic. The pre-layout netlist has no wiring besides the
array's own, where the sizing study carried 2 fF on each net between
stages and 0.5 fF on each net inside one.

Benches
-------

The benches are xschem testbenches in ``xschem/benches/``. ``make
benches`` netlists them into ``build/benches/`` and keeps the top level
only, since signoff supplies the comparator. The committed decks in
``benches/`` must equal those, which signoff's rebuilt check holds. Each
deck feeds the comparator from ``{vdd}``, loads each output with 25 fF,
drives its inputs from ideal voltage sources (the kickback bench adds
1 kOhm in series) and prints its figures as ``name = value``.

The decision bench runs three codes, zero and full scale of each sign.
At each code it bisects the trip point and then runs four orders. A
bisection trial is two clock cycles at the same input, the second
evaluation up to 6 ns long. A trial is read only once xp and xn are more
than half the supply apart. One that has not resolved after 1.5 ns runs
again with the whole evaluation, then once more 1 uV higher, and then
stops the run (DR18). The search first tries its two ends, -72 and
+80 mV, which must decide low and high. Twelve steps follow, to a width of
37 uV, and then a trial 1 mV either side of the result, which must decide
low and high again. A transfer that does not switch or is not monotonic
stops the run with an error and prints no figure. Each order is a
full-scale cycle of 200 mV about the trip point and then a 1 mV cycle.
The first two orders are of opposite signs, and the other two repeat the
sign of the full-scale cycle (CR1). A decision is right when the outputs
end more than half the supply apart with the sign of the 1 mV input, 2 ns
after the second rising clock edge. Only a right decision of the first
two orders is timed, from the clock's 50 % crossing to the later of the
two outputs' 50 % crossings, and a right decision whose output does not
cross stops the run.

.. list-table:: Decision bench figures
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - t_dec_ps
     - the slowest timed decision over the three codes (row decision)
   * - wrong
     - wrong decisions among the twelve 1 mV cycles (row decision_correct)
   * - t_zero_ps, t_positive_ps, t_negative_ps
     - the slowest timed decision at each code, printed only where one was
       timed
   * - trip_zero_mv, trip_positive_mv, trip_negative_mv
     - the trip point at each code

The power bench runs 17 cycles at 500 MHz with a 200 mV square input at
half the clock rate, so the decisions alternate, and averages the supply
current over the last 16. It runs code zero and full scale of each sign
and prints p_zero_uw, p_positive_uw, p_negative_uw and the worst of them,
p_uw (row power).

``tests/test_benches.py`` runs both decks on behavioural stand-ins for the
comparator. The bisection finds a known trip point at each code within
its width, in 60 transients, and stops on a transfer that does not
switch, an inverted one, a U-shaped one, one with a band of the wrong
sign 1 mV below its trip point, a latch that does not resolve and an
ngspice error, without printing a figure. A band of the wrong sign 25 mV
below the trip point, which no trial lands in, passes unnoticed, and its
case is kept as a listed miss (an expected failure). The decision time of
a stand-in
whose outputs cross 0.693 RC after the clock edge, the slower one on
either output in turn, comes out at the slower crossing. An output that
does not cross stops the run, and outputs of the wrong sense count twelve
wrong decisions and leave no time. The power bench on the comparator's
two clock inverters alone, with 50 fF and 150 fF of test load, agrees with
C V^2 f from the loads and a hand estimate of the gate, overlap and
junction capacitance within 20 % (0.3 % in the last run of the test).

Results
-------

The tables below were taken before the benches moved to the pre-layout
netlist. The schematic figures come from the specification check of
``signoff run signoff/comparator.toml``, which then judged the rows on the
schematic, and the pre-layout figures from ``signoff sim`` of both benches
on the pre-layout netlist, whose array was then given one device a finger.
The figures that signoff now judges are those of the pre-layout netlist,
and the last ``.ci/run`` gave them again (README, Verification). Decision
times are in ps, trip points in mV and power in uW.

.. list-table:: Decision
   :header-rows: 1
   :widths: 16 14 12 16 14 14 14

   * - corner
     - schematic t_dec_ps
     - schematic wrong
     - pre-layout t_dec_ps
     - pre-layout wrong
     - trip at +63
     - trip at -63
   * - tt
     - 470.9
     - 0
     - 519.0
     - 0
     - 32.82
     - -32.83
   * - ss_hot
     - 712.9
     - 0
     - 811.4
     - 0
     - 25.17
     - -25.15
   * - ss_cold
     - 867.0
     - 0
     - 960.7
     - 0
     - 23.91
     - -23.92
   * - ff_hot
     - 343.8
     - 0
     - 385.6
     - 0
     - 41.80
     - -41.81
   * - ff_cold
     - 319.9
     - 0
     - 351.2
     - 0
     - 40.79
     - -40.77

The trip points are those of the pre-layout netlist. On the schematic
every code trips at 0.011 mV, the middle of the search's last interval,
because the schematic has no plate capacitance.

.. list-table:: Power
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - schematic code 0
     - schematic +63
     - schematic -63
     - pre-layout code 0
     - pre-layout +63
     - pre-layout -63
   * - tt
     - 421.2
     - 412.6
     - 412.6
     - 483.3
     - 491.3
     - 491.3
   * - ss_hot
     - 347.9
     - 340.7
     - 340.7
     - 393.6
     - 396.6
     - 396.1
   * - ss_cold
     - 309.7
     - 302.7
     - 302.7
     - 337.1
     - 335.3
     - 334.9
   * - ff_hot
     - 572.3
     - 558.1
     - 557.8
     - 666.3
     - 672.8
     - 672.5
   * - ff_cold
     - 506.7
     - 496.3
     - 496.3
     - 586.6
     - 598.9
     - 599.0

On the schematic, decision and decision_correct are met at every corner,
the slowest decision being 867.0 ps at ss_cold. Power is missed at every
corner, worst 572.3 uW at ff_hot. The lock marks the power row out of
reach in this topology after the sizing study's three attempts
(``doc/sizing.md``, Attempts at the power row), so the row stays on the
pending list and is printed as unmet with its best figure.

On the pre-layout netlist the ss_cold decision takes 960.7 ps at code
+63, 959.4 ps at -63 and 912.1 ps at code zero, 4 % inside the 1000 ps
limit. These figures hold for inputs driven from ideal sources. Behind
1 kOhm on each input, the kickback through the input pair slows the
ss_cold decision past half a period at code zero, and at full code the
1 mV decisions are not made by the time the clock falls. That netlist
carries no wiring but the array's own, where the sizing study's probe
carried 2 fF on each net between stages and took 985 ps at full code, so
the row on the extracted comparator is at risk. The trim range at full
code is 23.9 mV at ss_cold, against the study's coverage need of
19.2 mV, and the mean step at ff_hot is 0.664 mV.

Input pair fingers
------------------

The first pre-layout runs had the input pair in eight fingers of 3 um and
took 1021.4 ps at ss_cold. The kit's models are binned on the width of one
finger, so the finger count changes the model that the pair takes as well
as its diffusion. The decision bench was run at ss_cold on copies of that
pre-layout netlist in which only the input devices' finger count, or the
array's top-plate capacitance to vss, was changed (``signoff sim
signoff/comparator.toml decision --schematic --corner ss_cold`` with
``-D comparator_netlist`` on each copy).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - input pair
     - code 0 (ps)
     - code +63 (ps)
     - code -63 (ps)
   * - 4 fingers of 6 um
     - 912.1
     - 960.7
     - 959.4
   * - 6 fingers of 4 um, the sizing study's
     - 938.9
     - 989.5
     - 988.2
   * - 8 fingers of 3 um
     - 967.2
     - 1021.4
     - 1020.1
   * - 12 fingers of 2 um
     - 984.4
     - 1038.4
     - 1040.3
   * - 8 fingers, top plate at the study's 2.2 fF
     - 962.4
     - 1014.7
     - 1016.6
   * - 6 fingers, top plate at the study's 2.2 fF
     - 934.5
     - 986.8
     - 985.4

The common-centroid generator places 4, 8 and 12 fingers, and the
schematic takes 4. The drawn array's top plate, 3.39 fF besides its plates
against the study's 2.2 fF, costs about 5 ps. The sizing study's offset
runs used six fingers, and the offset of the four-finger pair is for the
Monte Carlo benches to measure.

Bench times
-----------

Design review DR7 asks for the time of each bench per corner on this
netlist. The runs below each had a core of an 8-core machine, five at a
time, one bench and netlist after another (``signoff sim`` with ``-j 5``).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - bench and netlist
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - decision, schematic
     - 106 s
     - 108 s
     - 123 s
     - 108 s
     - 121 s
   * - power, schematic
     - 64 s
     - 65 s
     - 64 s
     - 63 s
     - 69 s
   * - decision, pre-layout
     - 210 s
     - 210 s
     - 232 s
     - 211 s
     - 239 s
   * - power, pre-layout
     - 126 s
     - 127 s
     - 132 s
     - 124 s
     - 127 s

The pre-layout netlist, which holds the extracted array's 126 switch
devices and its capacitors, takes about twice as long as the
schematic. The two benches take about 15 CPU minutes over the five
corners on the schematic and about 29 on the pre-layout netlist, where
the plan's time budget gives 20 minutes to the decision, power, tau,
recovery and kickback benches together. The extracted comparator will add
wiring capacitance on every net, so the benches' counts are to be set on
its times, as DR7 asks.