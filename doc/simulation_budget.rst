Simulation budget
=================

This page gives the measured cost of a clocked transistor-level ngspice run on the nisqal design, and
the CI time that follows from it for the record plan of the architecture. It is measured on OTA1 in an
active-RC integrator and on DAC1 with its latches, swapper and return cells. Every bench run of ``qdsm``,
``frontend`` and ``dll`` simulates the project's merged extraction (:doc:`extraction`) at transistor
level, and its cost is the number of simulated instances times the Newton iterations times the cost of
one instance in one iteration.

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
     - one inverter per switch gate, drawn in the bench from a ``pfet_01v8`` of 1/0.15 um and an
       ``nfet_01v8`` of 0.5/0.15 um and driven by an ideal PWL source with 50 ps edges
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
     - the bench over 64 and 256 periods after the two settling periods, or the counts of ``--periods``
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
hierarchy. ``mult`` and ``mf`` scale only the kit's mismatch and do not count. ngspice evaluates an
instance of ``m = 12`` once, so the cost per MOSFET of a merged netlist is lower than that of signoff's
extraction, where every finger is an instance of its own. Dummy devices of the layout count as they are
simulated. ``--klu`` adds ``.options klu`` to every run deck.

Measured cost
-------------

The figures come from three repeats each, one ngspice at a time on an otherwise idle machine, except
where the table says so. The iteration and time-point counts were the same in every repeat and on every
netlist, and the table gives the fastest and the slowest repeat. Both netlists were extracted from the
GDS of OTA1 as it was sized for the loads of the published set, 758 fingers in 28 merged instances. The
own coefficient sets later resized it to 474 fingers, and the impedance level of R1 = 33.97 kOhm to
1,260 fingers, each time still 28 merged instances, and the cost was not measured again.

.. list-table::
   :header-rows: 1

   * - figure
     - merged
     - merged, KLU
     - signoff's extraction
   * - command
     - ``python -m nisqal.cost --netlist build/extracted/own/ota1.spice --periods 64 1024``
     - the same with ``--klu``
     - ``python -m nisqal.cost --netlist build/extracted/unmerged/ota1.spice``
   * - MOSFETs in the bench, ``m`` expanded
     - 771
     - 771
     - 771
   * - MOSFET instances
     - 41
     - 41
     - 771
   * - circuit equations
     - 259
     - 259
     - 3,909
   * - Newton iterations per period
     - 68
     - 68
     - 68
   * - accepted time points per period
     - 20
     - 20
     - 20
   * - output swing, V peak to peak
     - 0.188 and 0.181
     - 0.188 and 0.181
     - 0.188 and 0.181
   * - seconds per period
     - 0.018 to 0.020
     - 0.016 to 0.020
     - 0.42 to 0.46
   * - seconds per instance per iteration
     - 6.5 to 7.1 us
     - 5.7 to 7.0 us
     - 7.9 to 8.7 us
   * - model load time of the bench
     - 6.6 to 7.1 s
     - 5.5 to 6.3 s
     - 9.7 to 9.8 s

The bench adds 13 MOSFETs to OTA1. Merging makes the bench 21 to 26 times faster per period with the
same iterations, time points and output swing. The unmerged runs were made while the two merged
measurements of 64 and 256 periods ran beside them, which gave 0.016 to 0.023 s per period. The merged
bench charges its 177 parasitic capacitors and the bench's passive devices to 41 instances, so its cost
per instance is close to that of the unmerged netlist, where 172 capacitors are shared by 771.

KLU was compared with the default solver once more in five alternating pairs of the 1,024-period run,
``ngspice -b`` on the two run decks in ``build/cost/own_ota1/tran1024_0`` and
``build/cost/own_ota1_klu/tran1024_0``. The transient analysis took 17.6 to 21.6 s with the default
solver and 19.4 to 20.8 s with KLU, means of 19.8 and 20.1 s. Device evaluation took 73 % of it in both,
and the rest was not shorter with KLU. KLU is therefore not set in ``[spice]``.

Time step
---------

The largest step sets the iterations per period, while the cost per MOSFET per iteration stays within the
spread of the machine. ``--max-step`` replaces the largest step of the bench. The table was measured
in the first step, on the extraction of an earlier OTA1 of hand sizes with 137 MOSFETs, each an
instance, before the sizer existed.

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

DAC1
----

``benches/cost/dac1.sp`` clocks DAC1 (:doc:`dac1`) at 128 MHz, with its retiming latches, swapper and
return cells, at the impedance level of R1 = 33.97 kOhm. Its own largest step is the 10 ps of the
settling bench, and ``--max-step 195.3p`` sets Ts/40. It uses the kit models as the integrator bench
does.

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - value
   * - DAC1
     - ``dac1`` from the netlist under test
     -
   * - reference current
     - ideal source into ``iref``
     - 8.411 uA, two units of 1/(7 R1)
   * - cascode bias feed
     - ideal source into ``vbn_cas``
     - 8.411 uA, two units
   * - return reference
     - ideal sink out of ``vbp_ret``
     - 4.206 uA, one unit
   * - virtual grounds
     - a resistor to ``vcm`` and a capacitor to ``vss`` on each of ``ip``, ``in``, ``qp`` and ``qn``
     - 28.41 kOhm and 1.76 pF, ``vcm`` at 1.0 V
   * - DAC clock
     - ideal pulse with 50 ps edges, rising at the start of each period
     - 1.8 V
   * - code lines
     - ideal PWL sources with 50 ps edges, set up three quarters into each period
     - (I, Q) = (3,4), (4,3), (7,0), (0,7), repeated

The three bias currents stand for the bias cell as in the settling bench, and the bench carries that
bench's ``.nodeset`` on ``iref``, ``vbn_cas`` and ``vbp_ret``. The clock starts high, so that the
latches are transparent at the operating point. The code changes every period. The swapper changes
between (4,3) and (7,0) and between (0,7) and (3,4), and the data switches change at every step.

The virtual-ground loads of the first level, 100 kOhm and 0.5 pF at R1 = 119.56 kOhm, are scaled with
R1, the resistor in proportion and the capacitor inversely. A full-scale step, 3.5 units into a
virtual ground, then still moves it by about 65 mV in a period, and the time constant stays 50 ns.
With the first level's loads the 3.5 units of (7,0) would hold a virtual ground 1.47 V from ``vcm``,
outside the supply.

``python -m nisqal.cost benches/cost/dac1.sp --netlist build/extracted/own/dac1.spice --periods 16 64
--repeat 3 --jobs 2 --max-step 195.3p`` refuses the bench with ``swing_p is 0.0694 V, below 0.1 V``,
and the same command without ``--max-step`` with ``swing_p is 0.0696 V, below 0.1 V``, because the
swing check was set for the outputs of the integrator. The figures below were therefore made by a
scratch script, not kept in the repository, that calls ``nisqal.cost.measure`` and
``nisqal.cost.report`` with the swing check reported instead of raised. Each run was repeated three
times, two ngspice at a time on a machine shared with other runs, on a copy of the extraction. The
iteration and time-point counts were the same in every repeat, and the table gives the fastest and
the slowest repeat.

.. list-table::
   :header-rows: 1

   * - figure
     - Ts/40, 195.3 ps
     - 10 ps, the bench
   * - command, refused and measured by the scratch script
     - ``python -m nisqal.cost benches/cost/dac1.sp --netlist build/extracted/own/dac1.spice
       --periods 16 64 --repeat 3 --jobs 2 --max-step 195.3p``
     - the same without ``--max-step``
   * - MOSFETs in the bench, ``m`` expanded
     - 1,389
     - 1,389
   * - MOSFET instances
     - 321
     - 321
   * - circuit equations
     - 2,020
     - 2,020
   * - Newton iterations per period
     - 363
     - 1,937
   * - accepted time points per period
     - 93
     - 800
   * - output swing, V peak to peak
     - 0.064 and 0.070
     - 0.064 and 0.070
   * - seconds per period
     - 2.10 to 2.52
     - 11.5 to 12.5
   * - seconds per instance per iteration
     - 18.0 to 21.6 us
     - 18.6 to 20.1 us
   * - model load time of the bench
     - 4.7 to 5.0 s
     - 4.3 to 4.7 s

The refused commands ran the first repeat of each transient before they stopped. From their logs, Ts/40
took 2.42 s per period and 20.8 us per instance per iteration, and 10 ps took 11.9 s and 19.1 us. The
extraction of DAC1 holds 7,139 parasitic capacitors, against 177 in the integrator bench's OTA1, and 73
``res_xhigh_po`` instances, which ``nisqal.cost`` does not count as instances.

The 10 ps step takes 5.3 times the iterations per period of Ts/40 and 5.0 to 5.5 times its time per
period. At Ts/40 DAC1 takes 1.7 times the 210 iterations per period and 2.5 to 3.0 times the 7.1 us per
instance per iteration that the projection below assumes. Over the plan's 18,240 ``qdsm`` periods DAC1
alone then costs 10.6 to 12.8 core-hours, more than the 9.96 core-hours that the projection gives the
whole plan. At the 10 ps step it would cost 59 to 63 core-hours. ``ip`` and ``in`` swing within 10 % of
each other. The shields leave 0.0045 fF between the Q latch output ``q2`` and ``ip``, where the first
level's extraction had about 22 fF.

DAC1 holds 323 merged instances, the 321 MOSFET instances and 2 MIM instances of the ``nisqal.extract``
summary of the extraction, beside its 73 resistors. 226 of them are the clock buffer, the 21 retiming
latches with their buffers and the swapper, and 97 are the array, the bias with its gate filter, the
return cells, the decoupling capacitors and the two dummy instances. The plan gives 180 instances to
the retiming latches, swapper and drivers and 100 to DAC1, DAC2 and DAC3 with return cells, 280
together. DAC1 alone exceeds the first line by 46 and the two together by 43, before DAC2, DAC3 and
their drivers and return cells, which are not built yet.

Projection of the record plan
-----------------------------

``python -m nisqal.budget`` projects the record plan of the architecture from a cost per instance per
iteration. Each run loads the kit library in 7 s and each instance in 3.8 ms. Runs take one thread
each and are given to the first free core longest first. The projection below takes 7.1 us, the
slowest merged repeat and the mean of the alternating runs, and 210 iterations per period, the floor
of a clocked comparator bank (R10). ``qdsm`` is taken at the plan's 1,100 instances. ``frontend`` with
its behavioural back end is taken at 300 instances and ``dll`` at 150, both at 210 iterations, which
are assumptions until those cells exist.

.. list-table::
   :header-rows: 1

   * - bench
     - cell
     - periods per run
     - runs
     - minutes per run
   * - q2m
     - ``qdsm``
     - 704
     - 6
     - 19.4
   * - q2m stability, -5 to -1 dBFS
     - ``qdsm``
     - 160
     - 15
     - 4.6
   * - q2m stability, 0 dBFS and the return
     - ``qdsm``
     - 416
     - 3
     - 11.6
   * - nbr
     - ``qdsm``
     - 1,280
     - 3
     - 35.2
   * - nbr stability, -5 to -1 dBFS
     - ``qdsm``
     - 320
     - 15
     - 8.9
   * - nbr stability, 0 dBFS and the return
     - ``qdsm``
     - 576
     - 3
     - 15.9
   * - irr
     - ``frontend`` with a behavioural back end
     - 320
     - 24
     - 2.5
   * - dll
     - ``dll``
     - 300
     - 24
     - 1.2

The plan holds 18,240 ``qdsm`` periods and costs 9.96 core-hours. That is 74.9 minutes of benches on 8
cores and 299 minutes on 2. With the 13 minutes that the architecture sets aside for the gm/ID tables,
model loading, DRC, LVS and extraction, CI fits 60 minutes on 8 cores only while ``qdsm`` stays at or
below 602 simulated instances. With the whole hour for the benches the limit would be 834. The plan's
1,100 instances fit only at 4.9 us per instance per iteration, which this machine did not reach on the
merged bench. The longest run is an nbr run of 35 minutes at 1,100 instances and 19 minutes at 602.

.. list-table::
   :header-rows: 1

   * - command
     - 8 cores
     - 2 cores
     - largest ``qdsm`` in 47 minutes on 8 cores
   * - ``python -m nisqal.budget --seconds 7.1e-6 --library 7 --load 3.8e-3``
     - 74.9 min
     - 299 min
     - 602 instances
   * - the same with ``--seconds 6.5e-6``, the fastest merged repeat
     - 68.7 min
     - 275 min
     - 676 instances
   * - the same with ``--seconds 4.9e-6``, the architecture's figure
     - 52.3 min
     - 209 min
     - 963 instances
   * - the same with ``--seconds 7.1e-6 --iterations 68``, the integrator alone
     - 25.6 min
     - 102 min
     - 2,238 instances

The block therefore needs about 600 simulated instances, or fewer iterations per period than a
comparator bank takes at Ts/40, and is listed on the pending list as ``nisqal:budget:block_instances``
until ``qdsm`` is measured. OTA1 holds 28 MOSFET instances after merging, inside the plan's 40 per OTA.

What changes the projection
---------------------------

.. list-table::
   :header-rows: 1

   * - change
     - effect
   * - a clocked comparator bank sets the time step
     - about 210 iterations per period, 3.1 times the 68 of the integrator bench
   * - a smaller largest step in a bench
     - iterations per period as in the time-step table, 148 at 200 ps and 361 at 50 ps
   * - more instances
     - cost in proportion
   * - a busier machine
     - up to 8.7 us per instance per iteration was seen on the unmerged netlist beside two other runs
   * - kit cells
     - no merging, so every MOSFET of a kit cell is an instance
