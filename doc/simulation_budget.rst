Simulation budget
=================

This page gives the measured cost of a clocked transistor-level ngspice run on the nisqal design, and
the CI time that follows from it for the record plan of the architecture. Every bench run of ``qdsm``,
``frontend`` and ``dll`` simulates the extracted netlist at transistor level, and its cost is the number
of MOSFETs times the Newton iterations times the cost of one MOSFET in one iteration.

The bench
---------

``benches/cost/integrator.sp`` places OTA1 in a fully differential active-RC integrator, as stage 1 sits
in the modulator, and drives it from one DAC unit cell at 128 MHz. It uses the kit models through
``.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt`` at 27 C and 1.8 V.

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - value
   * - OTA1
     - ``ota1`` from the netlist under test
     - 20 uA into ``ibias``, ``vcm`` at 1.0 V
   * - input resistors
     - ``sky130_fd_pr__res_xhigh_po_5p73``, l = 88 um, from ``vcm``
     - 31.1 kOhm each
   * - feedback capacitors
     - ``sky130_fd_pr__cap_mim_m3_1``, 11 um by 11 um
     - 0.25 pF each
   * - load of the next stage
     - ``sky130_fd_pr__res_xhigh_po_5p73``, l = 125 um, to ``vcm``
     - 44.1 kOhm per side
   * - DAC unit cell
     - cascoded ``nfet_01v8`` source, fed by a cascoded mirror, and an ``nfet_01v8`` switch pair
     - 16 uA
   * - switch drivers
     - one kit inverter per switch gate, driven by an ideal PWL source with 50 ps edges
     -
   * - half-scale return cells
     - ``pfet_01v8`` mirror from an ideal 8 uA reference
     - 8 uA into each virtual ground

Both switches conduct for the first two periods, so that the operating point is balanced. The code then
alternates every period, and its first step lasts half a period, which centres the output triangle on
``vcm``. Each period therefore has a switching edge at the switch pair and a ramp at the outputs of about
0.23 V peak to peak per side, inside the ±0.15 V per side that OTA1 is sized for. The transient is
``tran 100p tstop 0 1n``, with the default tolerances, so the largest step is about an eighth of a period.

Measurement
-----------

``python -m nisqal.cost``, run from the root of the repository in the project's environment, builds the run
decks from the bench, runs them with ``ngspice -b`` in folders under ``build/cost/`` and prints the
figures. The netlist under test replaces the ``.include`` of the bench, and its ports are matched by name.

.. list-table::
   :header-rows: 1

   * - run
     - content
     - gives
   * - ``library``
     - the kit library and one resistor, loaded, no analysis
     - the fixed part of the model load time
   * - ``load``
     - the bench with OTA1 repeated to about 1,000 MOSFET instances, loaded, no analysis
     - the load time per MOSFET instance
   * - ``tran64``, ``tran256``
     - the bench over 64 and 256 periods after the two settling periods
     - the cost per period, from the difference of the two

Each run is repeated three times, one ngspice at a time unless ``--jobs 2`` is given. The script reads the
transient iterations, the accepted and rejected time points, the transient analysis and load times and
the elapsed time from the output of ``rusage all``. A missing counter, an ngspice error or warning,
an unparsed line, an output swing below 0.1 V peak to peak or a spread of more than 2 % in the iteration
counts of repeated runs fails the script. The seconds per MOSFET per iteration are the transient analysis
time of one period over the iterations of one period and the MOSFET count, so they charge the matrix
solution and the passive devices to the MOSFETs as well.

ngspice on this machine is built with OpenMP and runs two threads unless ``num_threads`` is set. Each run
folder has a ``.spiceinit`` with ``set num_threads=1`` and the environment has ``OMP_NUM_THREADS=1``. Each
run echoes ``num_threads``, which must read 1, and fails when the CPU time of the ngspice process exceeds
1.02 times its wall time plus 0.1 s. Without the setting, a 128-period run of the schematic bench at a
50 ps step took 32.9 s of CPU time in 20.5 s, and with it 22.2 s in 22.6 s, at the same analysis time.

MOSFETs are counted from the run deck and every file that it includes, apart from the kit library. Each
instance of a kit MOSFET subcircuit (``sky130_fd_pr__nfet_01v8``, ``sky130_fd_pr__pfet_01v8`` and the kit's
other MOSFETs) counts once as an instance and ``m`` times as MOSFETs, with ``m`` multiplied through the
hierarchy. ngspice evaluates an instance of ``m = 12`` once, so the cost per MOSFET of a schematic with
multipliers is lower than that of the extracted netlist, where every finger is an instance of its own.
Dummy devices of the layout count as they are simulated.

Measured cost
-------------

The figures come from three repeats each, one ngspice at a time. The iteration and time-point counts
were the same in every repeat, and the table gives the fastest and the slowest. Two OTA1 netlists were
measured. The first is the sized OTA1 of this step, extracted by
``signoff extract signoff/qdsm.toml ota1`` from its clean layout, which is what the record plan needs.
The second is an earlier OTA1 of hand sizes, before the sizer existed, in its schematic and extracted
forms. It shows how the cost per MOSFET moves with the size of the circuit.

.. list-table::
   :header-rows: 1

   * - figure
     - sized OTA1, extracted
     - earlier OTA1, schematic
     - earlier OTA1, extracted
   * - command
     - ``python -m nisqal.cost --netlist build/extracted/ota1.spice``
     - ``--netlist design/spice/ota1.spice``
     - ``--netlist build/extracted/ota1.spice``
   * - MOSFETs in the bench, ``m`` expanded
     - 771
     - 127
     - 137
   * - MOSFET instances
     - 771
     - 33
     - 137
   * - circuit equations
     - 3,909
     - 217
     - 737
   * - Newton iterations per period
     - 68
     - 64
     - 64
   * - accepted time points per period
     - 20
     - 20
     - 20
   * - rejected time points per period
     - 0
     - 0
     - 0
   * - seconds per period
     - 0.37 to 0.41
     - 0.013 to 0.018
     - 0.042 to 0.045
   * - seconds per MOSFET per iteration
     - 7.1 to 7.9 us
     - 1.6 to 2.2 us
     - 4.8 to 5.2 us
   * - seconds per instance per iteration
     - 7.1 to 7.9 us
     - 6.0 to 8.6 us
     - 4.8 to 5.2 us
   * - model load time of the bench
     - 9.0 to 9.2 s
     - 7.3 to 7.7 s
     - 7.1 to 8.1 s
   * - model load time at about 1,000 instances
     - 11.3 to 11.7 s at 1,529
     - 9.4 to 10.4 s
     - 8.9 to 9.9 s

The bench adds 13 MOSFETs to OTA1. The sized OTA1 holds 758 MOSFET instances after extraction, each
finger of 4 um an instance of its own, with its dummies. The earlier OTA1 held 124. The cost per
instance and iteration rises from 5 to 7 to 8 us as the netlist grows, because the matrix grows with
the parasitic nodes. Loading the kit library alone takes 7 to 8 s, and each MOSFET instance adds about
3 ms. The device evaluation is 70 % of the transient analysis time in every case.

Time step
---------

The largest step sets the iterations per period, while the cost per MOSFET per iteration stays within the
spread of the machine. ``--max-step`` replaces the largest step of the bench.

.. list-table::
   :header-rows: 1

   * - largest step, extracted netlist
     - iterations per period
     - time points per period
     - seconds per period
     - seconds per MOSFET per iteration
   * - 1 ns, the bench
     - 64
     - 20
     - 0.042 to 0.045
     - 4.8 to 5.2 us
   * - 200 ps, ``--max-step 200p``
     - 148
     - 49
     - 0.091 to 0.114
     - 4.5 to 5.6 us
   * - 50 ps, ``--max-step 50p``
     - 361
     - 163
     - 0.21 to 0.22
     - 4.3 to 4.5 us

Projection of the record plan
-----------------------------

The projection takes a block of 1,000 MOSFETs, each an instance of its own as in an extracted netlist, at
7.85 us per MOSFET per iteration, the slowest repeat of the sized OTA1. Each run adds 10 s of model
loading. Runs take one thread each and are spread over the cores longest first.

The first column assumes that the 68 iterations per period of the bench carry over to the whole
modulator. That holds only when no part of the block needs a finer step than the integrator, because
ngspice takes one time step for the whole circuit and the part with the finest step sets the iterations
of every device. A clocked comparator bank needs about 210 iterations per period (R10), and ``qdsm`` holds
14 StrongARM comparators, so the second column takes 210. The ``irr`` and ``dll`` benches simulate fewer
than 1,000 MOSFETs, and their rows are upper bounds.

.. list-table::
   :header-rows: 1

   * - bench
     - cell
     - periods
     - runs
     - minutes per run at 68 iterations per period
     - minutes per run at 210 iterations per period
   * - q2m
     - ``qdsm``
     - 1,000
     - 6
     - 9.1
     - 27.6
   * - nbr
     - ``qdsm``
     - 1,570
     - 3
     - 14.1
     - 43.3
   * - irr
     - ``frontend`` with a behavioural back end
     - 320
     - 24
     - 3.0
     - 9.0
   * - dll
     - ``dll``
     - 300
     - 24
     - 2.8
     - 8.4
   * - total
     -
     - 25,590
     - 57
     - 4.0 core-hours
     - 11.9 core-hours

.. list-table::
   :header-rows: 1

   * - CI wall time of the benches
     - at 68 iterations per period
     - at 210 iterations per period
   * - 8 cores
     - 32 min
     - 95 min
   * - 2 cores
     - 120 min
     - 359 min

The longest run is an nbr run, 14.1 min at 68 and 43.3 min at 210 iterations per period, so no single
run exceeds 45 minutes below about 219 iterations per period. The benches fit the 60 minutes of CI on
8 cores up to about 131 iterations per period, so at the 210 of a comparator bank they do not. On 2
cores they fit only up to about 32 iterations per period. These times cover the benches alone, not the
builds, extractions and other checks of CI. In this step the whole of ``.ci/run`` took 7 minutes on 8 cores
in a clean clone, of which the gm/ID tables took about 4.

What changes the projection
---------------------------

.. list-table::
   :header-rows: 1

   * - change
     - effect
   * - a clocked comparator bank sets the time step
     - about 210 iterations per period, 3.3 times the cost of the first column
   * - a smaller largest step in a bench
     - iterations per period as in the time-step table, 148 at 200 ps and 361 at 50 ps
   * - more MOSFETs than 1,000
     - cost in proportion
   * - a busier machine
     - up to 8.6 us per instance per iteration was seen on the small schematic bench
   * - parasitics of the whole layout
     - more equations per MOSFET than OTA1 alone, which the extracted figure includes only for OTA1

The device budget of the architecture allows 110 MOSFETs for the six OTAs, and the extracted OTA1 alone
holds 758. Counted from the extracted netlist, as the budget requires, two OTA1s already exceed the whole
block's 1,000 MOSFETs, and the cost of every bench grows in proportion. Wider fingers, a merged extracted
netlist or a lighter stage-1 load must bring the count back before ``qdsm`` is assembled. The item is
open on the pending list as ``nisqal:budget:ota1_mosfets``.
