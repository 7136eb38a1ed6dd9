DAC1
====

DAC1 is the feedback DAC of the complex first resonator. Its cells sink a unit current each from
the stage-1 virtual grounds of both paths, and half-scale return cells source the common-mode part
back, so that each virtual ground stays at vcm. A swapper driven by the retimed I and Q codes
assigns every cell to I+, I-, Q+ or Q- as the rule of the paper's Section 5-2 (equation 11 and
Table 4) gives, so that over time each cell serves both paths. ``nisqal build`` sizes the cell at
the worst point of the grid and writes the netlist ``design/spice/dac1.spice``, the layout script
``design/tcl/dac1.tcl``, the benches ``benches/dac1.sp`` and ``benches/dac1_settle.sp`` and the
sizing report ``design/reports/dac1_sizing.rst``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, one substrate tie on vss
   * - iref
     - in
     - reference current of two units from the bias cell, vref over a res_xhigh_po resistor of R1's width
   * - clk_dac
     - in
     - DAC clock, Ts/2 after the sampling edge; the latches are open while it is high
   * - di0 to di6, dq0 to dq6
     - in
     - thermometer code lines of the I and Q comparators
   * - ip, in, qp, qn
     - out
     - the four stage-1 virtual grounds, at vcm; a one on a line sinks from ip or qp
   * - i0 to i6, q0 to q6
     - out
     - retimed code lines, for DAC2, DAC3 and the output

Circuit
-------

Each cell is an NMOS unit source of 7.04 um by 8 um under a cascode of 7.04 um by 1 um. The unit
current is 1/(7 R1), 4.2057 uA for R1 = 33.97 kOhm, so that seven units carry 1 V over R1 differentially
and the full scale of 3.5 units a side equals the 0 dBFS input current of 0.5 V over R1. The
reference current of two units flows into a cascoded diode of two units drawn in the same array,
whose gate line is the units'. Because the reference resistor is of R1's type and width, the DAC
full scale times R1 does not move with the sheet resistance. A cascode bias diode of 1.48 um by 3 um,
fed from the return mirror, sets the cascode gates. Every width that carries a multiple of the unit
current was first sized at 1.1948 uA, the unit of the first impedance level with R1 = 119.6 kOhm, and
scales with the unit current, 3.52 times here, so that each device keeps its current density.

The flash has seven code lines a path, so 14 cells switch, in seven pairs. Cell 2n serves line n of I
and cell 2n+1 line n of Q while the two lines differ, and they change places while the lines agree.
This is the rule of equation 11 and Table 4 of the paper, whose 16 cells serve eight lines. The two
places of the 4 by 4 core that no cell takes hold the reference diode.

.. list-table:: Output of each cell of pair n
   :header-rows: 1

   * - line n of I, of Q
     - cell 2n
     - cell 2n+1
   * - 0, 0
     - Q-
     - I-
   * - 1, 0
     - I+
     - Q-
   * - 0, 1
     - I-
     - Q+
   * - 1, 1
     - Q+
     - I+

Each cell steers through two levels of NMOS switches of 0.84 um by 0.15 um. The first level, driven
by the swap signal s and its inverse ns, takes the cell to the junction of the I or the Q path of its
pair. The second level, driven by the retimed line and its inverse, takes each junction to the plus
or the minus virtual ground. s is the exclusive nor of the I and Q lines and ns their exclusive or,
each made by two transmission gates from the retimed lines, so both change together.

Each code line has one latch, a clocked-CMOS stage of four fingers with two buffering inverters of
eight fingers that give both senses, and each transmission gate has six fingers. The code and swap
lines run across the cell and carry about 100 fF of wiring each in the merged extraction, which these
sizes drive within about 0.5 ns at tt in a scratch run of the settling bench on the extracted cell. The latch is open while clk_dac is high. It passes the comparator's code at the rising edge,
Ts/2 after the sampling edge, and holds it while clk_dac is low. This is a timing exception: the high
time of clk_dac must stay below Ts/2 plus the comparator's clock-to-output delay less the latch's hold
time, or the next decision passes early. The clock inverter is shared by the 14 latches.

Four return cells of seven PMOS units each, 7.04 um by 4 um, source 3.5 units into each virtual ground.
They mirror a PMOS diode of two units that an NMOS copy of the unit source feeds. The return gate line
and the cascode bias each have a MIM capacitor of 20 um by 20 um to their rail, against the kicks of
the clock and code lines that run beside them.

Sizing
------

The sizer first sets the unit's length by its current mismatch, from 300 fixed-seed draws of one unit
at tt. It keeps the prediction a factor of 1.3 below the 1 % budget, because each sign-off sample
estimates the sigma from only 14 units. It then runs one unit's path in ngspice at every process,
temperature and supply of the grid with each res level and the card's temperature coefficient, 135
points, with ideal reference currents. The path holds the cascoded reference diode, the cascode bias,
the unit, its cascode and one switch of each level, into a virtual ground at vcm. The first cascode
bias and switch size, in order, that meet every requirement at its worst point are kept.

.. list-table:: Requirements and their worst points (``design/reports/dac1_sizing.rst``)
   :header-rows: 1

   * - requirement
     - limit
     - worst value
     - worst point
   * - mirror error of a unit against half the reference
     - 0.5 %
     - 0.038 %
     - ff res-high -40 C 1.98 V
   * - unit Vds - Vdsat
     - 50 mV
     - 64 mV
     - ff res-high -40 C 1.62 V
   * - cascode Vds - Vdsat
     - 50 mV
     - 122 mV
     - fs res-low 125 C 1.62 V
   * - return cell Vds - Vdsat
     - 50 mV
     - 386 mV
     - ss res-low 125 C 1.62 V
   * - seven time constants of the switch junctions
     - 1.953 ns
     - 0.357 ns
     - fs res-high -40 C 1.62 V
   * - unit sigma times 1.3
     - 1 %
     - 0.628 %
     - tt, 300 draws

The settling requirement is a small-signal estimate from the switches' conductance and the junction
capacitance. It does not see the gate feedthrough, which the clocked bench does.

Layout
------

The tiler (``nisqal.layout.tile``) places the 14 cells and the two reference units on a 4 by 4 grid.
Each pair of cells is point-symmetric about the centre, and the reference units take the two
innermost places. The order and orientation of the pairs are found by trying every one, so that the
largest running sum of the first cells' places is least. With the pairs point-symmetric, each
output's sum of places, which is its error under a linear gradient, is then at most three times that
sum for every pair of codes. The grid has a ring of dummy units, a row above and below and one at each
end of every row, with every terminal on vss.

The cascodes, switches, bias devices, decoupling capacitor and NMOS logic sit in rows above the array,
with the logic rows last, so that the NMOS and PMOS logic meet across the border of the two regions.
Every row is a hole of a p-tap ladder or, for PMOS, of an n-tap ladder in one n-well. A row takes no more
devices than leave 20 nets in its channel on either side, which keeps every device within about 11.5 um
of a tap, inside the 15 um of LU.2 and LU.3. Every net is labelled. The cell is 48,252 um2 as drawn
(signoff figure ``dac1.area_um2``), against 38,101 um2 at the first level.

Verification
------------

The guard-ring check, ``python -m nisqal.checks.guard_ring``, reads each built GDS and fails any device
group that no closed ring of the right tap encloses. ``make test`` runs it on OTA1 and DAC1, where it finds
47 groups and passes all of them. Its tests cut one side bar and remove the n-tap ring of each built cell,
and each copy fails.

The static bench holds the latches open and sets the code lines by tables of a swept step number, so each
code pair is a settled operating point. It runs four sweeps, I from 0 to 7 with Q at 0 and at 7 and Q
likewise, and ``nisqal.dacbench`` computes the figures from the written currents and nodes. Each unit's
current is read from the first sweep, where turning on line n moves cell 2n from Q- to I+ and cell 2n+1
from I- to Q-. The settling bench clocks the cell at 128 MHz with new codes set up three quarters into
each period, and reads the time after each rising edge at which every output last leaves a band of half a
unit about the level its code sets. From the same run it reads, for each period and path, the difference
of the two outputs' charge from one rising edge to the next against their codes' levels, in percent of
one unit over one period. Charge that the edges put into both outputs of a path alike cancels there.

The figures below come from ``signoff run signoff/qdsm.toml`` on the merged extraction of the final
layout. The mismatch row holds each of its eight fixed-seed samples at tt.

.. list-table:: Sign-off rows of ``dac1``
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow_hot
     - fast_cold
   * - full scale against 0.5 V over R1
     - within 2 %
     - -0.045 %
     - -0.066 %
     - -0.027 %
   * - integral nonlinearity
     - 0.5 LSB
     - below 1e-9 LSB
     - below 1e-9 LSB
     - below 1e-9 LSB
   * - differential nonlinearity
     - 0.5 LSB
     - below 1e-9 LSB
     - below 1e-9 LSB
     - below 1e-9 LSB
   * - common-mode current times R1
     - 50 mV
     - 1.54 mV
     - 2.35 mV
     - 1.08 mV
   * - swapper and retimed lines against equation 11
     - 0 lines
     - 0
     - 0
     - 0
   * - settling within half a unit
     - 1.953 ns
     - 2.48 ns, not met
     - 3.52 ns, not met
     - 1.73 ns
   * - unit sigma over mean, each of 8 samples
     - 1 %
     - 0.23 to 0.52 %
     -
     -
   * - differential charge of a path in a period against its code's level
     - 50 % of a unit period
     - 146 %, not met
     - 203 %, not met
     - 180 %, not met

Without mismatch the cells are identical and the outputs sit at fixed voltages, so the corner runs read
no nonlinearity. Mismatch enters through the unit row, and the loop's own benches will see its effect.

The settling row is met at fast_cold only. At the first level's 1.19 uA unit it read 3.52, 3.52 and
3.04 ns, and a scratch run of the same bench on that schematic at tt settled in 0.53 ns. Review D9
gives the analysis and the three attempts of the first level, and the row stays on the pending list
with its figures. The charge row is not met either. At the first level it read five to six unit
periods, most of it the coupling of D10, and the fourfold unit current has brought it to one and a half
to two. The scratch runs are not kept in the repository. The shielded channels and the swap latches
of the plan's next step address both rows.

The sizer's predictions were compared once with the bench at tt by
``tests/test_dac_prediction.py``, which runs ``benches/dac1.sp`` on the extracted netlist at tt and at
tt with eight seeds. The bench's full scale read 14.649 uA a side against the predicted 14.722 uA, and
the unit sigma pooled over the 8 samples of 14 units, each taken from its own sample's mean, read
0.437 % against the predicted 0.483 %, 9.5 % low. The test holds both within 10 %.

Open items
----------

One reviewer raised D10 to D14 of :doc:`design_review` on this cell. Code lines couple into the outputs
of the other path through shared routing channels, which the charge row reads and which would cost
image rejection (D10). The units and return cells are far noisier than the stage-1 noise budget allows
(D11). Return-cell mismatch leaves a DC offset in the quadrature-2M band (D12). Neither the delay after
the switch gates (D13) nor the DLL replica's path (D14) has a row yet. Each is on the pending list.

The reference current comes from the bench as the bias cell will give it. The bias cell, with its
V-to-I converter, is not built, and is on the pending list as ``nisqal:cell:bias``. DAC2 and DAC3 are not
built and take the retimed lines from this cell.
