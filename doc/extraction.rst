Extraction
==========

Every cell is simulated from the project's own extraction. Magic reads the cell's GDS, flattens it
into a new cell and extracts that cell with the kit's extraction style. ``ext2spice`` then writes it
with ``merge conservative``, so the fingers of one device, which share every terminal, W and L,
become one instance with ``M=``. All wiring capacitance is kept. signoff's own extraction makes every
4 um finger an instance of its own, and ngspice cost grows with the number of instances
(:doc:`simulation_budget`).

Use
---

``make extract`` runs ``python -m nisqal.extract CELL`` for every cell after ``make gds``, one Magic
process per cell. The netlist goes to ``build/extracted/own/CELL.spice`` and is never committed. Each
cell of ``signoff/qdsm.toml`` names it as ``extracted``, so signoff simulates it in every bench and
checks it against the schematic.

.. list-table::
   :header-rows: 1

   * - command
     - writes
   * - ``python -m nisqal.extract CELL``
     - ``build/extracted/own/CELL.spice``, merged
   * - ``python -m nisqal.extract CELL --unmerged``
     - ``build/extracted/unmerged/CELL.spice``, signoff's own extraction of the same GDS
   * - ``python -m nisqal.compare NETLIST NETLIST``
     - ``benches/ota1.sp`` at tt on both netlists, figure by figure

``--unmerged`` runs ``signoff extract`` on a configuration that names the layout and the schematic
alone, because ``signoff extract`` returns the project's netlist for a cell that has ``extracted``.

Netlist form
------------

Magic names the flattened cell ``CELL_flat`` and gives it no ports. The netlist is renamed ``CELL``
and given the schematic's ports in the schematic's order. A port that reaches no device fails.

The kit scales mismatch by a multiplier of its own, which ``M=`` does not set. A merged MOSFET
therefore carries ``mult`` equal to ``M``. The combined library, which every bench loads, scales a MIM
capacitor's mismatch by ``mult`` as well, while the kit's per-device model files use ``mf``. A MIM
capacitor therefore carries both. netgen drops both parameters before it compares sizes. The
netlister writes the same parameters beside ``m=`` in the schematic.

A missing GDS, a Magic crash or a Tcl error, a netlist that is empty, has no ``.ends``, holds a line
that is not a kit device or a parasitic capacitor, or holds a value that is not a number each fail
with a message that names the cell.

Results on OTA1
---------------

The figures come from ``python -m nisqal.extract ota1`` and ``python -m nisqal.extract ota1
--unmerged`` on the GDS of the views committed with this page.

.. list-table::
   :header-rows: 1

   * - figure
     - merged
     - signoff's extraction
   * - MOSFET instances
     - 28
     - 474
   * - MOSFETs after ``M=`` expansion, dummies included
     - 474
     - 474
   * - MIM capacitors
     - 4
     - 4
   * - res_xhigh_po resistors
     - 4
     - 4
   * - parasitic capacitors
     - 179
     - 168
   * - parasitic capacitance
     - 1,923.8 fF
     - 1,923.8 fF

``tests/test_extract.py`` requires at most 40 MOSFET instances, the same MOSFET and MIM counts
after expansion and a total capacitance within 5 % of signoff's extraction. signoff's drc, lvs and pex
passed on the merged netlist, with ``mult`` and ``mf`` in the schematic, and its spec group, which runs
both OTA1 benches at every corner, took 8 s in ``signoff run signoff/qdsm.toml``.

``python -m nisqal.compare build/extracted/own/ota1.spice build/extracted/unmerged/ota1.spice`` ran
``benches/ota1.sp`` at tt, 27 C and 1.8 V on both.

.. list-table::
   :header-rows: 1

   * - figure
     - merged
     - signoff's extraction
     - allowed difference
   * - gain, quadrature-2M load
     - 45.6439 dB
     - 45.6438 dB
     - 0.1 dB
   * - unity-gain frequency, quadrature-2M load
     - 419.217 MHz
     - 419.217 MHz
     - 1 %
   * - phase margin, quadrature-2M load
     - 66.592 degrees
     - 66.592 degrees
     - 0.5 degrees
   * - gain, narrowband-real load
     - 47.8971 dB
     - 47.8970 dB
     - 0.1 dB
   * - unity-gain frequency, narrowband-real load
     - 158.066 MHz
     - 158.066 MHz
     - 1 %
   * - phase margin, narrowband-real load
     - 81.146 degrees
     - 81.146 degrees
     - 0.5 degrees
   * - output common-mode error
     - 4.5323 mV
     - 4.5321 mV
     - 1 mV

Mismatch of merged devices
--------------------------

``python -m nisqal.mismatch`` simulates 200 fixed-seed mismatch draws (``tt_mm``, seed 1) of three
forms of one device: merged with the kit's multiplier, merged with ``M=`` alone, and split into single
units. The nfet has eight fingers of 4 um by 0.5 um at 0.7 V on the gate and 0.9 V on the drain, and
its figure is the drain current. The MIM capacitor has four units of 5 um by 5 um, as C1 is drawn, and
its figure is the capacitance at 1 MHz. The test requires the sigma of the merged form over that of
the split form to lie between 0.8 and 1.25.

The seed is set by ``.options seed=1`` in the deck. ngspice 45 on this machine seeded its generator
afresh in every run when the seed was set only in ``.spiceinit``, by ``set rndseed`` or by ``option
seed``, so two runs of one deck drew different devices. A first CI run of this test drew that way and
read 0.774 for the MIM capacitor.

.. list-table::
   :header-rows: 1

   * - device
     - merged, kit multiplier
     - merged, ``M=`` alone
     - split
     - merged over split
     - ``M=`` alone over split
   * - nfet, eight fingers
     - 1.751 %
     - 4.380 %
     - 1.583 %
     - 1.106
     - 2.768
   * - MIM, four units
     - 0.044 %
     - 0.090 %
     - 0.046 %
     - 0.963
     - 1.970

Without the multiplier the merged nfet reads close to sqrt(8) times the split sigma, and the MIM
close to twice, as one finger's mismatch over the whole device predicts. The MIM sigma of one 25 um2
unit is 0.47 % over 5.15 um, 0.091 %, from the combined library's coefficient and the drawn size
grown by its 0.15 um edge term.
