Method manual
=============

hover-bus characterises the kit's tri-state drivers in ngspice 45. Every entry
of a written table is the result of a transient run of a SPICE deck on the
cell's extracted netlist with the corner's device models. The kit's Liberty
supplies only the header conventions, and it is the reference that the written
tables are compared with. Each cell has three timing groups on Z and a
capacitance on every pin. Each quantity is measured by a deck made for it on a
grid of input slews and external loads. The grid is refined until bilinear
interpolation holds between its points, and the written tables are then
checked at points that the grid never saw.

Cells and arcs
--------------

Every cell drives Z from A and releases it through an enable pin. Senses are
derived from the ``function`` and ``three_state`` expressions and are never
typed per cell. The A arc takes the unateness of ``function`` in A.
``three_state`` is true when Z is off, so the disable arc takes the unateness
of ``three_state`` in the enable pin and the enable arc takes the opposite
sense. The enabled level of the enable pin is the one at which ``three_state``
is false.

.. list-table::
   :header-rows: 1

   * - cell
     - enable pin
     - ``function``
     - ``three_state``
     - ``combinational``
     - ``three_state_enable``
     - ``three_state_disable``
   * - sky130_fd_sc_hd__ebufn_1
     - TE_B
     - A
     - TE_B
     - positive_unate
     - negative_unate
     - positive_unate
   * - sky130_fd_sc_hd__einvp_2
     - TE
     - !A
     - !TE
     - negative_unate
     - positive_unate
     - negative_unate

The edge of a table is the edge of Z. For the tri-state groups it names the
level that Z leaves or reaches.

.. list-table::
   :header-rows: 1

   * - timing group
     - ``cell_rise`` and ``rise_transition``
     - ``cell_fall`` and ``fall_transition``
   * - ``combinational``
     - Z rises
     - Z falls
   * - ``three_state_enable``
     - Z goes from high impedance to 1
     - Z goes from high impedance to 0
   * - ``three_state_disable``
     - Z goes from 0 to high impedance
     - Z goes from 1 to high impedance

OpenSTA reads the disable groups the same way. Its ``report_dcalc`` prints the
0 to Z edge (``0Z``) with the ``cell_rise`` table and the 1 to Z edge (``1Z``)
with the ``cell_fall`` table.

Conventions
-----------

Thresholds and units
~~~~~~~~~~~~~~~~~~~~

Thresholds, slew derate, units and ``default_max_transition`` are read from
the header of the kit's Liberty at tt_025C_1v80 and are used at every corner.
A written library repeats them. The hd kit gives these values.

.. list-table::
   :header-rows: 1

   * - item
     - hd
   * - delay threshold, input and output, both edges
     - 50%
   * - slew thresholds, both edges
     - 20% and 80%
   * - ``slew_derate_from_library``
     - 1.0
   * - ``default_max_transition``
     - 1.5 ns
   * - units
     - ns, pF, V

Reading the header fails when the input and output delay thresholds differ or
when the units are other than these. Inside hover-bus every time is in
seconds, every capacitance in farads and every charge in coulombs. Values are
converted once where they are read (Liberty, OpenSTA reports and committed
grids, all in ns and pF) and once where they are printed (tables in ps and fF,
deck text in ns). The corner's process section, supply
voltage and temperature come from the locked corners in
``signoff/hd.limits.toml``.

Input ramp, delay and transition
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every input is an ideal straight ramp between the rails. An index slew ``s``
is a ramp whose full swing lasts ``s * derate / (upper - lower)``, with the
slew thresholds ``upper`` and ``lower`` as fractions of the swing, so that its
time between the slew thresholds is ``s`` times the derate. The input edge
begins 0.2 ns into the run.

A delay runs from the input's first crossing of the delay threshold to the
output's first crossing of it on the measured edge. A measured transition is
the time between the output's first crossings of the two slew thresholds,
divided by the derate.

Load index
~~~~~~~~~~

The load index of every Z table is ``total_output_net_capacitance``. It
includes the pin's own Z capacitance, because OpenSTA adds every pin
capacitance on a net to the load of each driver, the driver's own included. An
entry at index ``C`` is therefore simulated with an external capacitor of ``C
- Cz``, where ``Cz`` is the written ``rise_capacitance`` of Z for rising
tables and its ``fall_capacitance`` for falling ones. Grids are built in
external load, and each table's loads are shifted by the ``Cz`` of its edge
when the table is written. The first external load is 0.5 fF.

The raw variant of a library is written from the same measurements with the
external capacitor alone as its index and the same pin capacitances, and its
header comment says so. signoff's logic, liberty and arcs checks run on it,
because signoff loads a three-state output with the whole index. The delivered
and raw variants differ by the index shift alone.

Decks
-----

There is one deck template for each kind of run. A template is filled with the
cell, the corner, the sources and the points of one job, and the filled deck
is the job's whole input.

.. list-table::
   :header-rows: 1

   * - run
     - ramped pin
     - held by ideal sources
     - on Z
   * - combinational arc
     - A
     - enable pin at its enabled level
     - external capacitor
   * - enable arc
     - enable pin
     - A
     - external capacitor, and a switch to the starting rail
   * - disable arc
     - enable pin
     - A
     - ideal source near the driven rail
   * - pin capacitance
     - the measured pin
     - the other pins at one state
     - first external load, or the ramp itself when Z is measured
   * - second disable delay
     - enable pin
     - A
     - ideal source near the driven rail, read through an ammeter
   * - second pin capacitance
     - the measured pin, by a constant current
     - the other pins at one state
     - as for pin capacitance
   * - enable-start studies
     - enable pin
     - A
     - the enable deck with another start: a short pull to the starting rail,
       or signoff's sequence of driving, disabling and pulling Z

Every deck holds these cards in this order:

#. A title line that names the kind of run, the cell, the pin and the corner.
   SPICE reads the first line of a deck as its title and never as a card, so
   the line is required.
#. The ``.param`` lines of the corner's section of
   ``libs.tech/combined/sky130.lib.spice`` and each model file of that section,
   included one by one by absolute path. A ``.lib`` call is never used,
   because ngspice then reads the files of every section of the library.
#. The cell's extracted netlist, written by ``signoff extract`` from the kit's
   layout.
#. ``.temp`` at the corner's temperature.
#. ``.option itl1=500 itl2=200 itl4=100``. The iteration limits bound a run by
   count, so a point that does not converge fails with ngspice's error.
   Nothing limits a run by seconds.
#. VPWR and VPB at the corner's supply voltage, and VGND and VNB at 0 V.
#. The cell instance, with its ports in the netlist's order.
#. The sources and load of the run.
#. A ``.control`` section that holds the job's points as lists (ramp times,
   external loads, stop times) and loops over them. Each pass alters the input
   source and the load, runs one transient analysis, measures, and prints each
   result as a ``name = value`` line whose name carries the point's number
   from 1. ngspice's ``let`` refuses a vector of literal values and cannot
   index a vector of one value, so the points are list variables
   (``set loads = ( ... )``), each written with six significant digits.

A transient analysis uses a step of 5 ps, which is also its largest step. Its
stop time is rounded up to a whole 0.1 ns, because a stop time off the step
grid leaves a last step that ngspice rejects as too small. An arc run stops 3
ns plus 0.12 ns per fF of external load after the ramp ends, and a disable run
3 ns after it. A run that ends before the output crosses fails its measurement
and never reads short.

Every run folder holds a ``.spiceinit`` with these three lines::

    set num_threads=1
    set ng_nomodcheck
    set ngbehavior=hsa

Measurements
------------

Combinational arc
~~~~~~~~~~~~~~~~~

A ramps between the rails with the enable pin at its enabled level and the
external capacitor on Z. The run starts from the operating point, so Z starts
at the steady state of A's starting level. The edge of A that gives each edge
of Z follows from the arc's sense. Delay and transition are read as in section
Input ramp, delay and transition.

Enable arc
~~~~~~~~~~

An enable run starts from the steady state of an idle bus. The driver is
disabled, A is at the level that drives Z to the measured edge (for
``cell_rise``, the level that gives Z = 1), and Z is held at the opposite
rail. The hold is an ideal source behind a switch of 1 Ω that is closed from
the operating point, so the floating stack nodes start at their leakage
balance. The switch opens to 1e15 Ω over 1 ps, beginning 100 ps before the
enable input begins to move. The enable pin then ramps to its enabled level
with the external capacitor on Z. The delay runs from the enable pin's
threshold crossing to that of Z, and the transition is that of Z.

signoff starts its enable runs from Z driven, disabled and pulled to the
starting rail. The difference between the two starts is measured in
Enable-start gap at ss_125C_1v60.

Disable arc
~~~~~~~~~~~

The driver is enabled, with A at the level that drives Z to the rail that it
will release (Z = 0 for ``cell_rise``, Z = 1 for ``cell_fall``). An ideal
voltage source holds Z at 10% of the swing away from that rail, so the driver
drives current into the source as it would into another driver that fights it.
The source's current at the instant the enable input begins to move is the
reference. The delay runs from the enable input's threshold crossing to the
first instant after the edge begins at which the source's current has fallen
to a tenth of the reference. A run whose source carries no current before the
edge fails.

No external capacitor is placed, because the source fixes Z and the delay does
not depend on the load. The written ``cell_rise`` and ``cell_fall`` tables
repeat each slew's delay along a load index of two points, the first index and
the largest index of that edge.

The arc's ``rise_transition`` and ``fall_transition`` are the enable arc's
tables for the same edge of Z, on the enable arc's index. Z does not move when
the driver lets go, but OpenSTA keeps one slew for each pin, edge and min or
max, merged over every arc into the pin. A zero or missing transition would
therefore set the min slew of Z to zero for paths from A as well, as shown in
Issue 5, case 2: the disable arc's transition in min analysis.

Negative disable delay
^^^^^^^^^^^^^^^^^^^^^^

A disable delay is negative when the driver lets go before the enable input
reaches its delay threshold. This happens when the enable pin itself drives
the gate of the device that cuts the driving path, and that device's current
falls to a tenth while its gate is still short of the threshold. ebufn_1's 1
to Z edge is such a case, because TE_B drives the gate of the pull-up pfet
next to VPWR with no internal stage in between. At slow slews the delay then
approaches minus the time that the ramp takes from the release voltage to the
threshold, which grows with the slew. The definition's two methods agree
within the bound of section Second disable delay, and the kit's table has the
same sign at the same slews (Negative disable delay of ebufn_1). The negative
entries are therefore not an artefact of the deck. They follow from the
definition and the device, and the table is written as measured.

OpenSTA 3.1.0 uses a disable arc as an ordinary timing arc (Negative disable
delay of ebufn_1, section OpenSTA). It adds the arc's delay to the enable
pin's arrival without clamping it at zero, and it propagates 0 to Z as a
rising and 1 to Z as a falling edge of Z, with the arc's transition as the
slew of Z, into everything behind Z. The arrival of each edge of Z is the
latest over the A, enable and disable arcs in max analysis and the earliest in
min analysis. A negative delay makes the disable arc less likely to set a max
arrival. In min analysis a path from the enable pin through the 1 to Z arc
reaches Z before the edge of the enable pin, and a hold check behind the bus
sees that earlier arrival. This is on the safe side, and it matches the
instant at which the driver stops driving.

Pin capacitance
~~~~~~~~~~~~~~~

A pin capacitance is threshold charge. The other pins are held at one state by
ideal sources, the circuit starts at its steady state, and the pin is driven
by a straight ramp over the full swing, rising from 0 V and falling from the
supply in separate runs. The written value of every pin is read under the
reference ramp of 140 ps (section Z capacitance at bus speed). The charge that
the source delivers between the starting rail and the delay threshold, divided
by that voltage step, is the capacitance of the edge. The charge is integrated at every tenth of the
swing, and the whole-swing charge is kept beside the threshold value in the
results. The threshold value is read at half the swing, so the method requires
a delay threshold of 50%.

.. list-table::
   :header-rows: 1

   * - pin
     - states
     - on Z
     - written value
   * - A
     - enable pin at its enabled level
     - first external load
     - the one state
   * - enable pin
     - A low, and A high
     - first external load
     - largest over the states, for each edge
   * - Z
     - enable pin at its disabled level, with A low, and with A high
     - driven
     - largest over the states for each edge (max view)

Both states of A let the enable pin switch Z, and A switches Z only with the
driver enabled. ``capacitance`` is the larger of ``rise_capacitance`` and
``fall_capacitance``. The least Z value over the states is kept in the results
for the min view, which comes with later work. The inputs' threshold charge
under a 10 ns ramp, at which they were written before, is kept in the results
as ``slow_charges``.

Z capacitance at bus speed
~~~~~~~~~~~~~~~~~~~~~~~~~~

A stack node that sits about a threshold below the rail joins Z through a
device that body effect holds in subthreshold. On a slow ramp its charge
counts in full, but on a bus edge it lags and much of it arrives after the
delay threshold. The threshold charge of Z therefore falls with the ramp time.
On hd einvp_2 at tt (A high, Z falling) it is 3.10 fF under 10 ns and 1.91 fF
under 131 ps, and three disabled drivers beside one enabled driver behave as
1.92 to 1.94 fF each. The 10 ns value put that bus's delay up to 26% high.

The threshold and whole-swing charge of Z are measured for each state of A and
each edge under ramps of 7 full-swing times, log-spaced from 30 ps to
``default_max_transition / (upper - lower)`` (2.5 ns for hd), from the steady
state. The time step of these runs is at most a two-hundredth of the ramp. The
table is kept in the results as ``z_ramps`` with the charge curve of each
ramp, and the characterisation page prints it.

The written value is the threshold charge under one reference ramp of 140 ps
full swing, the same for every cell, kit and corner. It was chosen on a study
set of the two hd cells at tt (slews and external loads at the first, middle
and last index of each enable table, both edges, both states of A), where it
gave the least worst bus-delay error of 16 candidates, fixed times from 30 ps
to 10 ns and rules that follow the cell's own enable transition. The study,
its candidates and their errors are in Reference ramp of the Z capacitance
(``make study``). The study stops with an error when its choice differs from
the value that the libraries are written with.

Input pins at bus speed
~~~~~~~~~~~~~~~~~~~~~~~

An input pin's threshold charge also falls with the ramp time, less than that
of Z. On hd ebufn_1 at tt the rising A pin takes 1.68 fF under the reference
ramp, 2.14 fF under 10 ns and 2.35 fF quasi-statically, and a bus edge of
1.33 ns sees 1.83 fF. Each input is therefore measured as Z is, in each state
of the table in Pin capacitance, with Z loaded by the first external load:
under the 7 ramps of the Z charge table (``pin_ramps`` in the results), and
quasi-statically by the lengthened-ramp rule of Computed Z charge
(``pin_static``). Z's own quasi-static charge is kept beside them as
``z_static``. These are the measurements that the branch fits of the
disabled-driver model start from, and the characterisation page prints them
with the reference-ramp and 10 ns values.

Bus equivalence
~~~~~~~~~~~~~~~

The threshold charge of Z at the reference ramp is checked for each state of A
against the bus that it stands for. The written value (max view) is the larger
of the two states' charges, and the check does not lump it. One enabled driver
and three disabled drivers of the same cell share one node with an external
capacitor, in ngspice. The enabled driver's enable arc runs from the idle-bus
steady state, as in the enable deck, and the disabled drivers hold their
enable pin at the disabled level and A at one state, all three alike. The same
enabled driver is then run alone with three lumped capacitors of the threshold
charge of Z for that state of A and edge at the reference ramp. The two enable
delays must agree within 5% or 2 ps, whichever is larger. The slews (20% to
80%) are reported beside them and not judged, because the lagging charge
arrives after the delay threshold, and no single lumped value gives both the
delay and the slew of the bus (on hd einvp_2 at tt, A low, Z rising, 10 ps and
2 fF: 221 ps on the bus and 108 ps with the A-low charge of 1.87 fF lumped).

The check set of a cell and corner is 9 slew and external-load pairs for each
edge of Z, drawn like the unseen points (7 drawn with a seed from the cell,
corner and edge, one in the last interval of each axis), off the grid and
within ``max_capacitance``, and run for both states of A. These points are
never those of the study set, which lie on the grid. ``hover-bus lib`` runs
the check on every cell and corner that it characterises, writes every case
to ``build/char/KIT/equivalence.json`` and prints the worst case of each. A
cell and corner that misses is left out of the written libraries. The command
fails unless ``signoff/pending`` leaves that cell and corner out by name, in
a row that gives its measured error.

The lumped equivalent of a bus case, the capacitance a driver that gives the
bus's delay, is found in the study by a bracket search. The bracket runs from
0 to twice the largest threshold charge of the ramp table. Each round splits
it into 8 parts in one deck of 7 points and keeps the part whose ends enclose
the bus delay, for 3 rounds, and the last part is closed by a straight line.
A bus delay outside the bracket, or a lumped delay that falls as the
capacitance grows, is an error and gives no value.

max_capacitance
~~~~~~~~~~~~~~~

The largest external load of a grid is the load at which the A to Z transition
at the first slew (section Grids) reaches ``default_max_transition``. It is
found for each edge of Z by secant steps on runs of the combinational deck, to
within 0.5% of ``default_max_transition`` in at most 12 steps, and the smaller
of the two edges' loads is taken. A search in which the transition does not
grow with load fails. ``max_capacitance`` is that load plus the smaller of the
written rise and fall capacitances of Z, which is the largest index that both
edges' tables reach. The raw variant writes the load alone.

Grids
-----

A grid starts at seven slews, log-spaced from the first slew of 10 ps to
``default_max_transition``, by seven external loads, log-spaced from the first
external load to the largest one. A deck measures one slew at up to eight
loads.

Each refinement round simulates the arithmetic midpoint of every interval of
an axis at every grid value of the other axis. An interval whose midpoint
misses bilinear interpolation of the grid by more than half the bound of the
unseen-point check, in delay or in
transition, is split at that midpoint, which joins the grid. Only the axis
whose midpoint misses is split. Rounds repeat until every midpoint holds. An
axis may grow to 24 points. A table that still misses when a split would pass
that cap is left out of the written library with its arc, and ``make lib``
names it.

Interpolation follows OpenSTA. The interval is found as OpenSTA finds it, and
a point beyond either end of an axis is extrapolated linearly from the edge
interval.

A disable table is measured at the first external load alone. It grows along
the slew axis only and is judged on its delay alone, and a deck measures up to
eight of its slews.

``make lib`` refines every grid afresh and writes each converged grid, with
its slews, external loads, largest external load and the generator that made
it, to ``tests/cases/grids/KIT/CORNER/CELL.json``. ``make lib-ci``, which CI
runs, simulates the committed grids as they stand, without midpoints, splits
or a search for the largest load.

Unseen-point check
------------------

Every table of every cell and corner, the left-out ones included, is checked
against direct ngspice runs of the same decks at points that its grid never
saw. Each table gets six points drawn with a fixed seed, the CRC-32 of its
cell, corner, timing group and edge, and one point each in the last slew
interval and the last load interval. Every coordinate lies between 20% and 80%
of the way across its interval, so no point lies on a grid line. A disable
table takes its points at the first external load and has no last-load point.

Each point's delay and transition (the delay alone for a disable table) are
compared with the written library's lookup at the same slew and at the
external load plus the written Z capacitance of the edge. The bound is the
specification's arc bound, ``arc_error_pct`` or ``arc_error_ps`` of the kit's
locked limits (5% or 2 ps), whichever is larger. The tables are judged as
they will be written, from the library text in memory, and the libraries are
written to disk once the judgement is made. An arc that misses at any point is
left out of both variants of the written library, and ``make lib`` names it.
An arc of a left-out cell that misses is dropped from the left-out library in
the same way.

Second simulations
------------------

``make check`` measures the disable delay and the pin capacitances a second
time at tt_025C_1v80 on every default cell, with separate decks and readings.
Each second value must agree with the first within its bound. Wherever two
first values could be swapped, such as the two edges of a pin, the two disable
edges or the two states of A on Z, they must also differ by more than the sum
of their bounds, so that a swap would be caught.

Second disable delay
~~~~~~~~~~~~~~~~~~~~

The second deck holds Z with the same ideal source, read through a 0 V
ammeter, ramps the enable pin with a piecewise-linear source from 0.3 ns, and
prints the enable voltage and the hold current every 1 ps, with a largest time
step of 1 ps, from 50 ps before the edge to 0.6 ns after the ramp. The states
of A and the enable pin are derived again from ``function`` and
``three_state``. The reference current is the last sample at or before the
edge, and both crossings are found by linear interpolation between samples. It
runs at an index slew of 100 ps for each edge, and the bound is 2% or 0.5 ps,
whichever is larger.

Second pin capacitance
~~~~~~~~~~~~~~~~~~~~~~

The second deck holds the pin at its starting rail through a closed switch
from the operating point, opens the switch at 0.2 ns and charges the pin with
a constant current of 1 µA. The capacitance is that current times the time to
reach the delay threshold, divided by the voltage step. It runs for each edge
of A with the driver enabled, of the enable pin with A high, and of Z with the
driver disabled in both states of A. The enable pin is checked with A high
alone, because with A low the two edges of einvp_2's enable pin lie within
each other's bounds and a swap would go unseen. The bound is 3% or 0.02 fF,
whichever is larger. It is 3% because rising A and enable edges, and Z of
einvp_2 with A low, reach the threshold on a knee of the charge curve, where a
constant current and the 10 ns ramp differ by up to 2.5%.

Every row compares the charge deck under its 10 ns ramp, not the written
value. The deck under the fast ramps is checked by a unit test on a 3 fF
capacitor at 30 ps, 140 ps and 10 ns, which must give 3 fF within 0.2% on both
edges. The threshold charge of Z of each state of A at the reference ramp is
checked by the bus-equivalence gate (section Bus equivalence).

Device evaluator
----------------

``hover_bus.devices`` evaluates every transistor of a cell's extracted netlist
as ngspice 45 does, from the kit's combined models at a corner. It reads the
``.param`` lines of the corner's section of ``sky130.lib.spice``, the section's
parameter files and ``models_global.spice`` (which also sets ``.option
scale=1.0u``), and in ``models_fet.spice`` the device's wrapper subcircuit with
its ``.param`` defaults, its one transistor line and its ``.model NAME.N``
cards. Continuation lines are joined, comment lines between them are dropped,
and ``;`` ends a line's text. Values are evaluated by the package's own
expression reader: numbers with SPICE scale suffixes, ``+ - * /``, ``**`` and
``^`` for powers, brackets and braces, and the functions ``sqrt``, ``exp``,
``log``, ``ln``, ``abs``, ``pow``, ``pwr``, ``min`` and ``max``. ``agauss`` and
``gauss`` give their mean, because the sections set the Monte Carlo switches to
0. An unknown name or function, a garbled expression, a parameter loop or a
missing file is an error that names the file and line. The instance's own
values (``w``, ``l``, ``ad``, ``as``, ``pd``, ``ps`` and ``nf`` where given)
take the place of the wrapper's defaults, and the wrapper's other parameters
(``nrd``, ``nrs``, ``delvto``, the card's ``rsh``) are evaluated from them.

Bin choice
~~~~~~~~~~

ngspice 45 chooses a bin in two steps when it expands a wrapper whose instance
line gives ``l`` and ``w``. The steps below were found with ``showmod`` on the
kit's wrappers and on test cards, and the showmod check holds the evaluator to
them. They hold for decks with ``.option scale`` and ``set ngbehavior=hsa``,
as every deck of the project and of signoff sets them. Without ``hsa``,
ngspice 45 does not divide ``w`` by ``nf`` before it picks a bin, so a device
with several fingers can take another bin than the evaluator gives. The
evaluator refuses a model section without ``.option scale``, and no case of
the check runs without ``hsa``.

1. The expansion stores ``l``, ``w`` and ``nf`` in single precision and works
   out the scaled length ``scale * l`` and the width per finger ``scale * w /
   nf`` in single precision. It keeps the cards with ``lmin <= L < lmax`` and
   ``wmin <= W < wmax``, the limits also in single precision.
2. Of the cards kept, ngspice takes the last one in file order whose closed
   ranges hold the double-precision size within 1 nm.

The first step sets the edges. A length on an inner edge (l=0.18) takes the
upper bin, and so does one up to about 1.7e-9 below it, because it rounds to
the same single-precision number. A length on the top ``lmax`` (l=20.2) finds
no bin, and ngspice stops with "could not find a valid modelname", as the
evaluator does. Width per finger is rounded the same way, so w=15 with nf=5
takes the bin below 3 um although 15/5 is exactly 3, because ``1e-6 * 15 / 5``
in single precision falls below ``3e-6``. The tie rule of the second step
decides only between overlapping cards, which the kit's cards never are.

Effective size and binning
~~~~~~~~~~~~~~~~~~~~~~~~~~

Leff and Weff follow BSIM4 from the scaled length and the width per finger:
``Leff = L + XL - 2 dL`` and ``Weff = W/NF + XW - 2 dW``, with ``dL = LINT +
LL/L^LLN + LW/W^LWN + LWL/(L^LLN W^LWN)`` and ``dW`` alike from WINT, WL, WW,
WWL, WLN and WWN. Every binnable parameter ``P`` is then ``P0 + PL/Leff +
PW/Weff + PP/(Leff Weff)``, with Leff and Weff in microns when ``binunit`` is 1
and in metres for any other value. A card without ``binunit`` takes 1, as
ngspice 45 does. The kit's cards state ``binunit = 2`` and give their terms in
metres. The binnable names are an explicit list from the BSIM4.3.0 Manual,
Appendix B, with the BSIM4.5 additions, because the kit's cards also hold
``lkvth0``, ``wku0``, ``llc``, ``lwl``, ``wwl`` and ``wlc``, which are stress
and size terms, not binning terms. A binning term whose base parameter the card
does not give is an error.

When a card does not give CGSO, CGDO or CGBO, the rules of the BSIM4.3.0
Manual, Appendix A.17, Note-6 apply, with ``Coxe = EPSROX * 8.85418e-12 /
TOXE``. CGSO is ``DLC * Coxe - CGSL`` when DLC is given and positive, else
``0.6 * XJ * Coxe``. CGDO is the same with CGDL. CGBO is ``2 * DWC * Coxe``,
where DWC defaults to WINT. The values on the card are used unbinned. The
manual sets a negative CGSO or CGDO to 0, but ngspice 45 does so only in its
model check, which ``ng_nomodcheck`` turns off, so the evaluator keeps the
negative value as the runs here see it. The kit's cards give all three for
every device of these cells, so the rules are exercised by the test cards of
``tests/cases/models/overlap.sp``, each compared with the value that
``showmod`` prints within half a unit of its sixth digit.

Flattened cards
~~~~~~~~~~~~~~~

A flattened card is one ``.model`` for one device, with every parameter
evaluated for that device: the bin's values with each binnable parameter
replaced by its binned value, CGSO, CGDO and CGBO written out, and no bin
limits, no ``binunit`` and no L, W or P terms. Its element line carries the
wrapper's instance parameters evaluated (``l``, ``w``, ``ad``, ``as``, ``pd``,
``ps``, ``nrd``, ``nrs``, ``sa``, ``sb``, ``sd``, ``nf`` and ``delvto``) in the
same instance units, so a deck that sets the kit's scale reads both alike.
Neither OpenSTA nor Yosys reads such a card, so the playback check is its test.

Playback
~~~~~~~~

The playback check runs each cell at each locked corner twice, once with the
kit's wrappers and once with the flattened cards, in decks of the same kind.
The current deck holds every transistor at four bias points on nodes of its
own, with the source at 0 and the signs mirrored for a pmos.

.. list-table::
   :header-rows: 1

   * - point
     - gate
     - drain
     - body
   * - saturation
     - vdd
     - vdd
     - 0
   * - linear
     - vdd
     - 0.1 V
     - 0
   * - threshold
     - 0.45 vdd
     - vdd
     - 0
   * - body
     - 0.6 vdd
     - vdd / 2
     - -vdd / 2

The delay deck drives A of the extracted cell, and of a copy whose every device
is its flattened card and element, at an input slew of 100 ps into 5 fF, the enable
asserted, and measures both edges at the kit's delay threshold. Every drain
current and delay of the flattened side must lie within 0.1% of the kit's. A
flattened deck that does not simulate is run again one device at a time, and
each device that still fails is a miss. A failed run of the kit's own models is
an error. A miss prints a line that starts ``playback miss:`` and names the
device by its cell, instance, wrapper, size and drain net.

The bin-choice check compares the evaluator's bin with the limits that
``showmod`` prints, never with its model name, which ``showmod`` cuts short
(``phighvt_model.32`` prints as ``phighvt_model.3``). A case for which ngspice
finds no bin runs in a deck of its own, because it stops the deck.

``hover-bus devices CELL --corner CORNER`` prints one row for each transistor:
its drain net, wrapper, bin, L, W, nf, Leff, Weff, the binned vth0, u0 and
vsat, and CGSO, CGDO and CGBO, each marked as given by the card or defaulted.

Computed Z charge
~~~~~~~~~~~~~~~~~

The driver-off threshold charge of Z is also computed from the evaluated
devices (``hover_bus.devices.zcharge``, with the device charges in
``hover_bus.devices.bsim4``), and compared with ngspice. The cell is disabled,
A is held, and the gate nets follow from a logic pass over the netlist from the
rails, A and the enable pin. Z moves from its starting rail to the delay
threshold, and the charge that Z must supply is the sum of the terms below,
each integrated over the voltage and taken only while its net moves with Z.

.. list-table::
   :header-rows: 1

   * - term
     - from
   * - junction
     - ``ad``, ``as``, ``pd`` and ``ps`` of the extracted netlist, the area,
       sidewall and gate-edge parts with the card's ``cj``, ``mj`` and ``pb``
       of each part and their temperature rules against ``tnom``, the gate
       edge on the effective width, and the linear extension in forward bias,
       as BSIM4.5 in ngspice 45 gives them
   * - overlap
     - ``cgdo`` and ``cgso``, the bias-dependent ``cgdl`` and ``cgsl`` with
       ``ckappad`` and ``ckappas``, and the fringe ``cf``, on the effective
       width for capacitance
   * - channel
     - the inversion charge of a device whose both ends move with Z, at
       Vds = 0 with capMod 2 (the threshold with its body effect, ``noff``
       and ``voffcv``, and the charge centroid); the depletion charge cancels
       between gate and body at Vds = 0
   * - wiring
     - the extracted capacitors from Z and from each joined stack node to a
       fixed net

A stack node is an internal net that a device joins to Z by its source or
drain. Each cell has two. A node whose device to Z is held off by its gate
(an nfet with its gate low, a pfet with its gate high) never joins. The other
node sits at its stated start until Z passes that voltage in the direction in
which the device conducts, and then follows Z. Stacks deeper than one node are
refused.

The stated start of every stack node is its leakage balance, the operating
point of the deck with Z at its starting rail, which is the idle-bus steady
state that every other measurement of the project starts from. The ngspice
reference prints those voltages, and the computation takes them as its start.
The balance lies deep in subthreshold (at tt, 1.409 V for the nfet-joined node
with Z high and 0.478 V for the pfet-joined node with Z low), far from the
strong-inversion cutoff of the joining device, so a rule from the threshold
voltage alone would join the node at the wrong voltage.

The ngspice reference is quasi-static. Each cell, corner and state of A runs
one deck of eleven full-swing ramps, doubling from 2.5 ns to 2.56 us, with a
time step of a four-hundredth of the ramp. The settled ramp is the first from
which every further doubling moves the threshold charge by less than 1%. A
rule that stops at the first doubling under 1% stops too early, because a
lagging node adds charge in proportion to the ramp at first (hd ebufn_1, A
high, Z rising: 0.66% from 2.5 ns to 5 ns, then moves of up to 8%). A DC sweep
of Z in the same state, in steps of a hundredth of the supply, gives the
current at each Z voltage, and the charge that this current carries over the
ramp is subtracted at every tenth of the swing, so leakage is not counted.
These decks set ``reltol=1e-5``, ``abstol=1e-16``, ``vntol=1e-9`` and
``chgtol=1e-20``, because with ngspice's default ``abstol`` of 1 pA a 640 ns
ramp came out 18% low after a node's starting transient. A charge still moving
at the last doubling is an error.

The lib run takes the same deck and sweep from the stated start alone, for Z
in each state of A and for each input pin in each of its states. An input pin
is driven in place of Z, with Z loaded by the first external load and no stack
node probed.

The bound is 5% or 0.2 fF, whichever is larger, for every cell, state of A,
edge and corner, and a miss fails ``make zcharge`` and CI. Its page (Computed
driver-off Z charge of hd, ``make zcharge-page``) gives every row with the
written value under the 140 ps reference ramp beside it, so the charge that
lags a bus edge is seen as the gap between the two. Rows where a node joins
part-way come out 1% to 2.7% high, because the node floats with its charge
kept until Z reaches it and the wiring between Z and the node then draws less
than the rule counts.

The start study runs the same quasi-static deck with the stack nodes started
two other ways: at 0 V through ``.ic``, released 0.2 ns before the ramp, and
where Z's other rail leaves them (Z held at the other rail since the operating
point, switched to its starting rail in 10 ps ending 0.1 ns before the ramp).
The spread of the three is reported beside each row, and nothing is chosen
among them. It reaches 3.0 fF on hd einvp_2 (ss_125C_1v60, A low, Z rising),
because a node started away from its balance joins at another voltage or not
at all.

A second check takes one point a cell (hd ebufn_1 with A low and Z rising,
einvp_2 with A high and Z falling, at tt): the junction area term of the first
nfet on Z from the card's ``cj``, ``mj`` and ``pb`` and the drawn area alone,
and its overlap term as ``cgdo`` (or ``cgso``) times the width less twice
``dwc``, each within 2% of the computation's own term. An nfet is taken because
on the hvt pfet ``cf`` is a fifth of ``cgdo``, which a closed form without the
fringe would miss.

The planted Leff and Weff swap also moves the computed charge, through the
channel term alone: on hd ebufn_1 at tt by +0.02 fF (A low, Z rising), +0.28 fF
(A low, falling), +0.36 fF (A high, rising) and +0.84 fF (A high, falling), in
a copy of the work tree at commit 6a6d778 with the patch applied. Three of the four
rows then miss, so a second ``[[fault]]`` entry of the same patch runs the
computed-charge check of ebufn_1 at tt and must print ``z charge miss``.

Job pool and cache
------------------

A job is one filled deck, the names of the values that it must print, and a
label that names the cell, corner, arc, edge and points. The pool runs each
job as one ngspice process in batch mode, at most ``-j`` at a time (by default
the cores that the process may use). Each worker runs in a run folder of its
own under ``build/runs/``, which holds the deck, ngspice's output and the
``.spiceinit``. Identical jobs given together run once.

A result is cached under ``build/cache/`` by the SHA-256 of these parts.

.. list-table::
   :header-rows: 1

   * - part of the key
     - note
   * - the deck's text
     - with the path of each include replaced by the SHA-256 of the file it
       names, so that a copy of the tree in another folder reuses the cache
   * - the bytes of every file that the deck includes
     - followed through nested includes, and through every section of a file
       read by ``.lib``, because ngspice reads them all
   * - the text of the ``.spiceinit``
     -
   * - the version line of ``ngspice -v``
     -

Every include must be an absolute path, because a relative one would resolve
against the run folder. An entry is written to a temporary file and renamed.
Only a complete run is cached, one in which ngspice exited with status 0,
printed no line that reports an error, an abort, a time step too small, a
singular matrix or no convergence, and printed every expected value exactly
once as a finite number. An entry that cannot be read is reported and the job
runs again.

A failed run is never given a value. Its deck and output are copied to
``build/runs/failed/`` under the job's label, and the error names the label,
the reason, both files and up to four of ngspice's lines, its own cause first
(an unknown model or subcircuit, a parameter that cannot be parsed, a missing
vector). Runs already started
then finish, no further job starts, and the first failure is raised.

Every worker leads a process group of its own, which also holds its ngspice
run. The terminal's Ctrl-C therefore reaches the main process alone, and on
SIGINT, SIGTERM or SIGHUP the main process kills each worker's group, refuses
any further ngspice run, prints one line and exits with 128 plus the signal
number. A worker that is sent a signal itself takes its ngspice run down with
it. Entries already written stay in the cache, because an entry appears only
when its file is renamed into place, and a write that is interrupted removes
its temporary file. After a kill that cannot be caught (SIGKILL) of the main
process, each worker sees within half a second that the main process is gone
and kills its own group with its ngspice run. A worker that dies from outside the
command (a stray kill, or the kernel's out-of-memory killer) stops the run with
one line that names the pool, and the command exits with status 2. A worker
ended by SIGKILL cannot take its ngspice run with it, and that run goes on to
its end.

Bus cases
---------

A bus case is a TOML file in ``tests/cases/bus/``. It names one kit, the
corners at which the bus is timed, the wire, every driver and receiver on it,
and the driver that enables. Lengths and positions are written in um, loads in
fF and times in ps, as plain numbers. A position is the distance along the wire
from its first end.

.. list-table::
   :header-rows: 1

   * - field
     - holds
   * - ``kit``
     - a kit that the project builds
   * - ``corners``
     - corners of the kit's locked set
   * - ``settle``
     - least time from the holder's A move to the enable, at least 1000 ps,
       which is also the value when the field is left out; the runs settle
       for the larger of this and the pin models' settle time (section
       Settle time)
   * - ``[wire]``
     - ``layer`` (``li1`` or ``met1`` to ``met5``), ``width``, which may not
       be below the layer's minimum width, and ``length``
   * - ``[[driver]]``
     - ``name``, ``cell``, ``at``, and ``a``, the driver's A while it is
       disabled (0 or 1)
   * - ``[[receiver]]``
     - ``name``, ``cell``, ``pin``, ``at``, and ``load``, the capacitance on
       the receiver's own output
   * - ``[enable]``
     - ``driver``, the driver that enables, ``holder``, ``edges`` of Z
       (``rise``, ``fall``), and ``slews``, the enable pin's index slews

The enabling driver carries no ``a``, because the edge of Z sets its A. A
receiver pin is any input of a built cell. The receiver's enable pin is tied
to its enabled level and its other inputs to 0. Drivers and receivers share
one set of names, each a letter followed by letters, digits or underscores,
because the names become nodes and instances of the full-bus deck.

The holder keeps the bus at its starting rail until the enable. It is another
driver of the case, whose A first sets that rail. The holder is then disabled,
its A moves to its ``a``, and the bus settles before the enabling driver's
input crosses its threshold. A case that names no holder, as
every case with one driver must, is held by an ideal source, released as in
the enable deck with no release charge.

The reader refuses a case with one line that names the file and the field.
Beyond the form of each field, it refuses a kit, cell, pin, layer or corner
that the project does not build, a position off the wire, a name used twice
and an A other than 0 or 1. It then reads the delivered library of each
corner (``build/lib/KIT/delivered/CORNER.lib``). A cell or corner that the
library does not hold is refused, with the ``signoff/pending`` row that leaves
it out or the statement that no row does. Every enable slew must lie within
the enabling driver's enable table at each corner, so that no delay is
extrapolated.

The load on the enabling driver is summed as OpenSTA forms it: the wire's
capacitance and the written capacitance of every receiver pin and of every
driver's Z, the enabling driver's own included, each for the edge of Z. At
every corner and edge of the case it must not exceed the enabling driver's
``max_capacitance``. A load past it is reported as an electrical violation,
and the case gets no delay.

Wire
~~~~

The wire's resistance and capacitance per length come from the routing
layer's ``RPERSQ``, ``CPERSQDIST`` and ``EDGECAPACITANCE`` in the technology
LEF of sky130_fd_sc_hd. R is ``RPERSQ`` over the width, and C is
``CPERSQDIST`` times the width plus twice ``EDGECAPACITANCE``. tt takes
``sky130_fd_sc_hd__nom.tlef``, ss ``sky130_fd_sc_hd__max.tlef`` and ff
``sky130_fd_sc_hd__min.tlef``, which differ in ``RPERSQ`` alone. hdll takes
the same files, because its install has no technology LEF and both libraries
sit on the same metal stack. A layer that is missing or given twice, that is
not a routing layer, or whose three values are not each given once as a
positive number, is an error, and so are units other than pF and ohm.

.. list-table:: Wire at the minimum width, from the nominal file
   :header-rows: 1

   * - layer
     - width (um)
     - R (ohm/um)
     - C (fF/um)
   * - met1
     - 0.14
     - 0.893
     - 0.0847
   * - met2
     - 0.14
     - 0.893
     - 0.0779
   * - met3
     - 0.30
     - 0.157
     - 0.0857

The wire is cut at every pin, and each stretch between cuts is divided into
equal π segments of at most 10 um. A segment puts its resistance between its
two nodes and half its capacitance on each. The nodes run from ``w0`` at the
first end to ``wN`` at the far end, and each pin joins the node at its
position. The full-bus deck, the calculator and the SPEF all take this one
network.

Committed cases
~~~~~~~~~~~~~~~

``default`` is the calculator's default case. Together the cases hold one
lone driver, two to six drivers, met1, met2 and met3 from 50 um to close to
the ``max_capacitance`` of ebufn_1 at ss_125C_1v60, disabled drivers all at A
low, all at A high and mixed, both edges, enable slews at the first, middle and
a late index of the enable table, receivers beside the enabling driver and at
the far end, and every delivered cell and corner. ``einvp_ss`` and
``mixed_cells`` have einvp_2 A receivers at ss_125C_1v60, whose pin model is
left out (section Disabled-driver model), so they are held back by name;
``einvp_ss_buffers`` times einvp_2 drivers at that corner with ebufn_1
receivers.

.. list-table::
   :header-rows: 1

   * - case
     - corners
     - wire
     - drivers and A while disabled
     - holder
   * - ``default``
     - tt, ss
     - met2, 300 um
     - four ebufn_1, A 0, 1 and 0
     - driver at the far end
   * - ``one_driver``
     - tt, ss
     - met2, 300 um
     - one ebufn_1
     - ideal source
   * - ``met1_short``
     - tt
     - met1, 50 um
     - two ebufn_1, A 0
     - driver at the far end
   * - ``met2_long``
     - tt, ss
     - met2, 560 um
     - two ebufn_1, A 1
     - ideal source
   * - ``met3_long``
     - tt, ss
     - met3, 440 um
     - three ebufn_1, A 1
     - driver at the far end
   * - ``met3_wide``
     - tt, ss
     - met3 at 0.6 um, 250 um
     - five ebufn_1, A 0, enabled from the far end
     - driver at the first end
   * - ``six_drivers``
     - tt
     - met2, 400 um
     - six ebufn_1, A 1, enabled from the middle
     - driver at the first end
   * - ``einvp_ss``
     - ss
     - met2, 600 um
     - three einvp_2, A 0
     - driver at the far end
   * - ``mixed_cells``
     - ss
     - met1, 340 um
     - three ebufn_1, A 1 and 0, and an einvp_2 holder, A 1
     - einvp_2 at the far end
   * - ``einvp_ss_buffers``
     - ss
     - met2, 300 um
     - three einvp_2, A 0 and 1, with ebufn_1 A receivers
     - driver at the far end

Full-bus deck
-------------

The full-bus deck (``hover_bus/decks/bus.sp``) holds every driver and receiver
of a case as its extracted netlist, with the kit's models of the corner, the
wire as its resistors and the half-segment capacitors at each node, and each
receiver's output loaded by its ``load``. A disabled driver has its enable pin
at the disabled level and A at its ``a``. The enabling driver's A is set so that
Z makes the edge, and its enable pin takes a straight ramp of the index slew,
as in the enable deck.

A driver holder is enabled from the operating point with the A that drives the
starting rail. Its enable pin moves to the disabled level in 100 ps from
0.2 ns, its A moves to its ``a`` in 100 ps from 0.5 ns, and the bus then floats
for the settle time (section Settle time) before the enable ramp starts. A case with no holder
is held at the starting rail through a 1 ohm switch that opens 100 ps before
the enable ramp, as in the enable deck, and has no release charge. The
switch-held run of the same case holds the bus in the same way and sets every
disabled driver, the holder included, at its ``a`` from the start. The holder
run's delay less the switch run's is the release shift, the part of the bus
delay that comes from the holder's own release and that no Liberty attribute
carries.

ngspice takes one largest time step for a run, which is 50 ps here. A pulse
source that drives no node puts a breakpoint every 4 ps over the holder's
sequence and over the enable ramp and the edge, and ngspice cuts its step after
each breakpoint, so the steps there are 0.4 to 1.6 ps. The settle between them
runs at the coarse step. Each run prints where the fine window ends, and a run
whose edge ends after it fails.

.. list-table::
   :header-rows: 1

   * - figure
     - measured
   * - delay at a receiver
     - from the enable pin's delay threshold to the receiver pin's
   * - transition
     - between the slew thresholds at each receiver pin and at every driver's
       Z, over the derate
   * - start
     - the bus voltage at the enabling driver's Z when the enable ramp starts
   * - drift
     - the change of that voltage over the last nanosecond before it

The release deck (``hover_bus/decks/release.sp``) runs the holder's sequence at
the same times on the holder alone, with Z held at the starting rail by an
ideal source. It integrates the source's current from the disable to 1, 2, 4
and so on up to 256 ns after the A move, and subtracts the steady current of
the final state, found by an operating point, over the same time. A charge
counts as settled at the first of those times from which every later charge
stays within 1% of it, or within 0.01 fC where that is larger. Most
sequences do not settle by 256 ns, because a stack node that charges through a
device in subthreshold keeps the current falling roughly as one over time, and
the start of the full bus follows the same curve. ``hover-bus bus CASE
--reference`` therefore reports the release charge at the settle time
(section Settle time) beside whether and when it settled.

The page Full-bus reference of hd (``make bus-page``) gives every committed
case's runs, and the check on the default case at tt that halving the fine
step moves no delay by more than 0.1 ps and that running the settle at the fine
step moves the start voltage by less than 0.5 mV. The settle check runs at a
settle of 60 ns, because at the committed 1 ns the breakpoints of the holder's
sequence and of the edge leave no stretch at the coarse step.

Disabled-driver model
---------------------

A bus edge is far slower than the reference ramp of the written Z value, so
the calculator does not take a disabled driver or a receiver pin as one
capacitor. Each is modelled as a capacitance ``Ca`` and a second capacitance
``Cb`` behind a resistance ``Rb``, with ``tau = Rb Cb``. A straight ramp of
full-swing time ``T`` draws a threshold charge per volt of::

    Ca + Cb (1 - (2 tau / T) (1 - exp(-T / (2 tau))))

which runs from ``Ca`` on a fast ramp to ``Ca + Cb`` on a quasi-static one.
``Cb`` carries the charge of a stack node that joins the pin through a device
in subthreshold. Z has a branch for each state of A and each edge, and an
input pin for each state that lets it switch Z and each edge
(``hover_bus/bus/branch.py``).

Branch fit
~~~~~~~~~~

The charges at the 7 ramps of the charge table (30 ps to 2.5 ns for hd) do not
fix ``Cb``. On hd einvp_2 two branches through 1.91 fF at 0.1 ns and 2.13 fF at
1 ns, one with ``Cb`` of 2 fF and one of 854 fF, each meet the other's charges
within 0.023 fF at every ramp of the table. ``Ca + Cb`` is therefore pinned to
the quasi-static threshold charge (section Computed Z charge: the ramp
lengthened until doubling it moves the charge by less than 1%, leakage
subtracted), and only ``Ca`` and ``tau`` are fitted, by least squares on the
charges. The fit starts from the best point of a scan of ``tau`` over 1 fs to
1 ms, with ``Ca`` solved at each point, and is refined by
``scipy.optimize.least_squares``. Where ``tau`` lies far below the fastest
ramp only the product ``Cb tau`` shows in the charges, and a pin with no lag
comes out with ``Cb`` of 0 and ``tau`` of 1 ps.

.. list-table::
   :header-rows: 1

   * - quantity
     - range or limit
   * - ``Ca``
     - 0 to the quasi-static threshold charge
   * - ``tau``
     - 1 ps to 1 us
   * - residual at every ramp
     - 5% of the measured charge or 0.2 fF, whichever is larger

A fit whose parameters leave these ranges, or whose residual passes the limit
at any ramp, is a miss. That pin of that cell and corner stays out of the model
file, which lists it under ``left_out`` with the figure, ``hover-bus lib``
prints a ``MISS`` line that names the cell, corner, pin, state and edge, and
the run fails unless ``signoff/pending`` holds the row
``hover-bus:pin_models:CELL/CORNER/PIN``. A bus case whose net holds such a pin
has no settle time, so it is held back by name and not run. A missing or
garbled charge table or quasi-static charge stops ``hover-bus lib`` with one
line.

Model file
~~~~~~~~~~

``hover-bus lib`` writes ``build/lib/KIT/CORNER.bus.json`` after the
libraries, for every corner with a delivered cell, and removes the file of a
corner that has none. Its ``generator`` key says that it is generated and by
what. Times are in s, capacitances in F, charges in C and resistances in ohm.

.. list-table::
   :header-rows: 1

   * - key
     - holds
   * - ``cells``
     - for each delivered cell, pin, state and edge: ``ca``, ``cb``, ``tau``,
       ``rb``, ``total``, the ramps and charges of the fit, its residuals and
       ``worst_residual``
   * - ``fitted``, ``not_fitted``
     - the pins of each cell with a fit, and the reason for each pin without
       one (the characterisation result lacks its charge table or
       quasi-static charge)
   * - ``left_out``
     - the reason for each pin whose fit missed, and for every pin of a cell
       that ``signoff/pending`` leaves out by its playback (section Pin-model
       playback); a reader that asks for such a pin fails with that reason
   * - ``ranges``, ``residual_limit``, ``worst``
     - the stated ranges and limit, and the worst residual of the file with
       its cell, pin, state and edge
   * - ``release``
     - for each delivered cell as holder, edge and pair of A states (``A
       1->0`` is A from the level that drives the starting rail to 0): the
       release curve, whether the release deck's rule settled, and the
       charge and time at which it did

Settle time
~~~~~~~~~~~

A case's settle time is five times the largest ``tau`` among the pins of its
net over its edges, and at least 1 ns, so that less than 1% of the slowest
charge is still to move when the enable ramp starts. Every driver's Z counts at
the A that it holds during the settle: the disabled drivers and the holder at
their ``a``, and the enabling driver at the A of its coming edge. Every
receiver pin counts in the state of its other inputs in the full-bus deck. A
case's ``settle`` field is a floor, and the run settles for the larger of the
two. ``hover-bus bus CASE --reference`` reads the model file of each corner,
and a file that is missing or lacks the fit of a pin on the net stops it in
one line.

Start voltage
~~~~~~~~~~~~~

The bus of a case with a driver holder starts beyond the rail by the release
charge over the net's quasi-static capacitance. That capacitance is the wire's
capacitance plus the ``total`` of every pin on the net, the enabling driver's
and the holder's own Z included, each at its settle state and the edge of Z.
The release charge is read at the settle time from the release curve, straight
between its points. ``python -m hover_bus.checks.start_voltage`` runs every
committed case with a driver holder at each of its corners and edges, at its
first slew, and compares the full-bus start voltage with this prediction. The
bound is 10% of the measured offset or 2 mV, whichever is larger. The command
prints one row a run and exits with status 1 on a miss.

Pin-model playback
~~~~~~~~~~~~~~~~~~

Neither OpenSTA nor Yosys reads the pin models, so they are played back in
ngspice against the transistor netlists. A pin model is placed in a deck as
``Ca`` from the pin's node to ground and ``Rb`` and ``Cb`` in series from the
same node to ground. The operating point puts the node between them at the
pin's voltage. A ``Cb`` below 1 zF is left out with its ``Rb``.

The bus-equivalence check set of every delivered cell and corner (section Bus
equivalence) is run again with three branches in place of the three disabled
drivers, each the fit of Z for their state of A and the edge. It is compared
with the transistor bus of the same points. Every committed bus case is run
at every corner, edge and enable slew that it names with every disabled driver
and every receiver pin replaced by its pin model. A receiver's own output load
goes with it, and the enabling driver keeps its netlist. These runs are held
by an ideal switch, every disabled driver at its case A throughout, so the
holder's release is out of the comparison and both runs start at the rail.
Each is compared with the transistor run of the full-bus reference held the
same way.

The delay at every point and receiver must agree with the transistor run
within 5% or 2 ps, whichever is larger. The slews are reported, and so are the
delay and slew of a third run that puts a lumped capacitor of the pin's
threshold charge at the reference ramp, for its state and edge, in place of
each model. A case whose net holds a pin that the model file leaves out is not
run and is listed with that pin's reason.

``python -m hover_bus.bus.playback`` writes every row to
``build/bus/KIT/playback.json`` and prints the worst row of each cell and
corner and of each case. It prints one line a miss and exits with status 1
unless ``signoff/pending`` names the miss with its figure, in a row
``hover-bus:pin_playback:CELL/CORNER`` for a check set or
``hover-bus:bus_cases:CASE`` for a case. A failed run, a case that the reader
refuses and a pin left out that no row names also give status 1. ``hover-bus
lib`` leaves every cell that a ``pin_playback`` row names out of that
corner's model file, each of its pins listed under ``left_out`` with the row's
reason, so that the settle time, the start voltage and the calculator refuse
it by name.

Bus delay calculator
--------------------

The calculator gives the delay and transition at every receiver of a bus case,
for each corner, edge of Z and enable slew, from the corner's delivered
library (max view) and its model file. ``hover_bus/bus/load.py`` forms the
enabling driver's load and finds its effective capacitance,
``hover_bus/bus/solve.py`` solves the network, and
``hover_bus/bus/calculator.py`` joins the two. One configuration takes 10 to
20 ms on the committed cases, the two solutions on written values of section
Gate included.

Load
~~~~

The pin sum is the load that OpenSTA forms: the wire's capacitance, and the
written capacitance of every receiver pin and of every driver's Z, the
enabling driver's own included, each for the edge of Z. The case reader checks
it against ``max_capacitance``, and the calculator refuses it past that
value. ``test_pin_sum_is_what_report_dcalc_prints`` in
``tests/test_bus_load.py`` holds it exactly equal to the
``total_output_net_capacitance`` that ``report_dcalc`` prints on a net with no
wire, for two Verilog netlists of the case's cells with the disabled drivers'
inputs tied by constants.

The delay is computed on a different load. The wire carries every disabled
driver, the holder included, at its case A, and every receiver pin in its
deck state, each as its branch for the edge (section Disabled-driver model).
The enabling driver's own Z is not in this network, because its written value
only shifts the table's index, as in the written library.

Moments and π model
~~~~~~~~~~~~~~~~~~~

The admittance at the enabling driver's node,
``Y(s) = y1 s + y2 s^2 + y3 s^3 + ...``, is found by folding the wire from its
leaves towards the driver. A branch adds ``(Ca + Cb, -tau Cb, tau^2 Cb)`` at
its node, a wire capacitor adds its value to ``y1``, and a resistor ``R``
passes a subtree's moments on as ``Y / (1 + R Y)``. The load is then reduced
to the π model of O'Brien and Savarino with the same three moments::

    C2 = y2^2 / y3      R = -y3^2 / y2^3      C1 = y1 - C2

A load without resistance gives ``C1 = y1`` and no far part.

.. list-table::
   :header-rows: 1

   * - test (``tests/test_bus_load.py``)
     - shows
   * - ``test_moments_of_a_uniform_line_are_its_closed_form``
     - the moments of one uniform line against ``C``, ``-R C^2 / 3`` and
       ``2 R^2 C^3 / 15``
   * - ``test_moments_of_a_case_match_the_node_equations``
     - the folded moments of committed cases against the node equations
   * - ``test_branch_moments_at_the_driver_and_behind_a_resistor``
     - a branch's moments, alone and behind a resistor
   * - ``test_pi_model_of_a_lumped_capacitor_is_that_capacitor``
     - the π model of one capacitor is that capacitor
   * - ``test_pi_model_gives_back_the_pi_of_its_moments``
     - a π model's own moments give it back
   * - ``test_moments_refuse_a_wire_that_is_not_a_tree``, ``test_pi_model_refuses_moments_of_no_rc_load``
     - input that no RC tree gives fails in one line

Effective capacitance
~~~~~~~~~~~~~~~~~~~~~

The driver is taken as a straight ramp whose full-swing time follows from the
table's transition through the slew thresholds and the derate. The effective
capacitance ``Ceff`` is the capacitor that takes the same charge as the π
model up to the time ``t`` at which the ramp crosses the delay threshold::

    Ceff = C1 + C2 (1 - (tau / t) (1 - exp(-t / tau)))      tau = R C2

The transition comes from the enable table at ``Ceff`` plus the driver's own
written Z, so the two are iterated from the total capacitance until ``Ceff``
moves by less than 1e-9 of it. The delay and transition are then looked up at
that index. A lookup past the table's last index is an electrical violation
and gives no delay, and an index below the first, or a slew off the table,
fails in one line.

.. list-table::
   :header-rows: 1

   * - test (``tests/test_bus_load.py``)
     - shows
   * - ``test_a_purely_capacitive_load_ends_at_the_total``
     - on a load with no resistance the iteration ends at the total
   * - ``test_charge_match_of_a_ramp_into_a_pi``
     - the charge match against the π model's closed-form charge
   * - ``test_iteration_ends_at_its_fixed_point_with_the_index_shift``
     - the lookup index is ``Ceff`` plus the driver's own Z
   * - ``test_lookup_just_past_the_last_load_refuses``, ``test_load_just_past_max_capacitance_is_an_electrical_violation``
     - a load just past the table or the pin's limit gives no delay
   * - ``test_driver_model_of_the_default_case``
     - the whole driver model of the default case, step by step

Network response
~~~~~~~~~~~~~~~~

The whole network (the wire's π segments, each pin's ``Ca`` at its node and
its ``Cb`` on a node of its own behind ``Rb``) is driven at the enabling
driver's node by an ideal ramp. Its midpoint lies at the table's delay after
the enable input's delay threshold, and its swing lasts the full-swing time of
the table's transition. Every node starts at the starting rail plus the start
offset of section Start voltage, and the ramp runs from there to the far rail.
A start off the rail therefore moves the ramp's delay-threshold crossing
slightly off its midpoint.

Every capacitor of the network goes to ground, so ``C^-1/2 G C^-1/2`` is
symmetric and its eigenvectors give each node's response to the ramp in closed
form. Samples along the waveform only bracket each threshold crossing, which
is then solved on the exact waveform, so no time step enters the result. Each
receiver's delay is its delay-threshold crossing after the enable input's,
and its transition the time between the slew thresholds over the derate.

.. list-table::
   :header-rows: 1

   * - test (``tests/test_bus_solve.py``)
     - shows
   * - ``test_one_stage_step_response_is_the_exponential``
     - one RC stage against its closed-form step response, both edges, so
       that a factor of 2 or a swapped edge shows
   * - ``test_one_stage_ramp_response_after_the_ramp``, ``test_one_stage_ramp_response_on_the_ramp``
     - one RC stage against its closed-form ramp response
   * - ``test_a_start_offset_moves_the_arrival_as_the_hand_calculation_says``
     - a start off the rail, both ways
   * - ``test_no_receiver_on_a_plain_line_arrives_before_one_nearer_the_driver``
     - arrivals along a plain line, in both orders of the receivers
   * - ``test_the_modes_agree_with_stiff_integration_on_a_four_driver_bus``
     - the modes against ``scipy.integrate.solve_ivp`` (Radau)
   * - ``test_the_start_offset_is_the_release_charge_over_the_quasi_static_capacitance``
     - the start offset of a case with a driver holder

Gate
~~~~

Every committed case runs at each of its corners, edges, slews and receivers
against full-bus ngspice with the case's holder (section Full-bus deck). The
calculator starts its bus at the release charge at the same settle time that
the full-bus run used. The bound is 5% of the ngspice delay or 2 ps, whichever
is larger (``arc_error_pct`` and ``arc_error_ps`` of
``signoff/hd.limits.toml``). A row past it is a miss and fails the gate unless
``signoff/pending`` holds the row
``hover-bus:bus_cases:CASE/CORNER/EDGE/SLEWps/RECEIVER`` with the measured
error, the slew in ps as the table prints it. A listed miss is still judged
and printed, its case stays in, and a listed row that passes again is named.
A configuration without exactly one good full-bus row fails the gate, and so
does a gate that judged no row. A case held back by a pin model that the
model file leaves out (section Branch fit) is not run by either side and is
named, and it fails the gate unless ``signoff/pending`` lists that pin model.
The worst row of each cell and corner, the cell being the enabling driver's,
is the one of largest share of the bound.

Each row also gives the calculator's transition beside ngspice's, which is
reported and not bounded, and the delay of two variants from the same start
offset: every receiver pin at its written capacitance with the disabled
drivers' branches kept, and every pin at its written value (each disabled
driver's Z in the max view) in place of its branch. These show, case by case,
what the branch models of the receivers and of all pins add.

``hover-bus bus CASE`` prints the table of one case and ``make bus`` runs the
default case. ``make bus-check`` runs the gate on every committed case,
``make bus-gate-ci`` on the CI sample of ``make bus-ci``, and ``make
bus-calc-page`` writes Bus delay calculator of hd
(``doc/results/bus_hd.md``). ``tests/test_bus_gate.py`` holds the gate's
tests: a delay just inside and just past 5% and 2 ps on both sides, the worst
row in both orders, a listed and an unlisted miss, a missing or garbled
full-bus row, the printed table, the make targets, every error of the case
reader and of the calculator (one line, exit status 2, nothing written under
``build/bus/``), and one case run end to end through the job pool.
