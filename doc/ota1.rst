OTA1
====

OTA1 is the first-stage amplifier of each path. It sits in the complex resonator of stage 1,
with R1 at its inputs and the C1 bank from each output back to the opposite input, and it drives
the stage-2 input resistor, the feed-forward resistor from stage 1 and the cross resistors of the
other path, all at virtual grounds. It is a fully differential telescopic OTA with an NMOS input
pair, NMOS and PMOS cascodes, PMOS loads and continuous-time common-mode feedback. Every size
comes from ``nisqal build``, which sizes the cell at the worst point of the grid and writes the
netlist ``design/spice/ota1.spice``, the layout script ``design/tcl/ota1.tcl``, the benches
``benches/ota1.sp`` and ``benches/ota1_headroom.sp`` and the sizing report
``design/reports/ota1_sizing.rst``.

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
   * - inp, inn
     - in
     - virtual grounds of stage 1, common mode 1.0 V
   * - outp, outn
     - out
     - outputs, common mode held at vcm
   * - vcm
     - in
     - common-mode reference, 1.0 V, gate load only
   * - ibias
     - in
     - bias current into the cell, 20 uA nominal, vref over a res_xhigh_po reference

Circuit
-------

The input pair drives the NMOS cascodes, whose gate bias follows the tail node. A diode-connected
replica of the cascode sits on a res_xhigh_po resistor above the tail and carries a 20 uA branch
current, so the input pair's Vds is that current times the resistor and tracks neither process
nor temperature. The PMOS cascode bias is built the same way from vdd. Both bias resistors are of
the same type as the reference, so each drop is a fixed fraction of vref.

The common mode is sensed by two res_xhigh_po resistors, each bypassed by a 50 fF MIM capacitor so
that the sense node has no pole of its own. The sense node and vcm drive an NMOS pair whose output
branch feeds a PMOS diode, and the loads mirror that diode. A fixed NMOS current into the diode sets
most of the load current, so the pair corrects only the rest. This lowers the common-mode loop gain
and raises the pole at the diode. The diode is cascoded like the loads and
the fixed current like the input pair's drains, so the mirror works at the loads' Vds. A differential
compensation capacitor of 0.2 pF between the outputs is drawn as two MIM capacitors with opposite
plates on each output.

Sizing
------

Each requirement is evaluated from the gm/ID tables at all 405 points of the grid, with the model
card's temperature coefficient of res_xhigh_po applied, and at the three locked corners as ngspice
sees them, without it. The load is each mode's R and C table at its state scales (:doc:`loop`). OTA1
drives the stage-2 input resistor, the other path's stage-1 cross resistor and the stage-3 resistor
that carries a2, in parallel 73.2 kOhm in quadrature-2M and 122.5 kOhm in narrowband-real at the
nominal corner, with C1 and 50 fF of wiring. R1 is 33.97 kOhm, the largest value that keeps C1 at
1 pF in quadrature-2M, so C1 is 1.00 pF in quadrature-2M and 7.70 pF in narrowband-real.

A search takes the least tail current, then the least compensation and input area, and the fewest
PMOS units. Each core of input pair, NMOS cascode and compensation is searched with every cascode
choice, because at these loads the shortest cascode leaves too little output resistance for 40 dB at
any tail current. The PMOS cascode and load are chosen as current per 4 um unit, and the CMFB pair and
the fixed current into its diode as shares of each side's current, so that both grow with the tail.
The search of the first level held the PMOS side at a fixed ratio to the input pair and set the tail
with the shortest cascode only, and at these loads it found no candidate. The search evaluates candidates
on an active set of grid points, started from the worst points of a few unlike cores, and checks
each result on the whole grid. The report names the worst grid point of every requirement and the
requirement that set each size.

Those worst points are the sizer's estimates, and the circuit's can lie elsewhere. The estimate puts the
worst narrowband-real unity-gain frequency at -40 C, but on the extracted cell it fails 2 fs at 125 C
with res and cap high, at ff and 1.98 V and at ss and 1.62 V, grid points where the estimate meets it.
At 125 C the input pair's gm at the tail current falls, and with C1 at its high corner 2 fs is out of
reach. The tail is not grown for it, because the supply current is already over the plan's, and the case
is on the pending list as ``nisqal:case:ota1_ugf_nbr_hot``.

.. list-table:: Sizing requirements
   :header-rows: 1

   * - requirement
     - limit
     - note
   * - loaded DC gain
     - at least 40 dB
     - with each mode's load
   * - loaded unity-gain frequency
     - at least 2 fs
     - 256 MHz in quadrature-2M, 129.6 MHz in narrowband-real
   * - phase margin
     - at least 63 degrees
     - 60 degrees with 3 degrees held for layout wiring
   * - Vds - Vdsat of tail, input, cascode and load devices
     - at least 50 mV
     - outputs at vcm ±0.15 V per side, inputs at 1.0 V
   * - common-mode loop phase margin
     - at least 50 degrees
     - the model reads low against the ringing row
   * - output common-mode error
     - at most 25 mV
     - the mirror error of the loads over one plus the loop gain

The phase margin model holds the output pole, the pole at the NMOS cascode source, and a pole at four
times the transit frequency of the input and cascode devices. The last stands for the quasi-static
charge model's delay in weak inversion. It matched ngspice on the schematic within a few degrees at
input lengths of 0.25 and 0.5 um.

Results
-------

The figures below come from ``signoff run signoff/qdsm.toml`` on the project's merged extraction of
the views committed with this page (:doc:`extraction`). signoff's own extraction, with every finger an
instance, was compared with it on the first OTA1 only. The rows are checked at tt, slow_hot and fast_cold
only, and the headroom row also at -40, 27 and 125 C at each of them. Each row holds there, but the
narrowband-real unity-gain frequency fails 2 fs at other grid points, as the Sizing section says.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - at
     - range
   * - ota1_gain
     - at least 40 dB
     - 47.1 dB
     - slow_hot
     - 47.1 to 48.9 dB
   * - ota1_ugf
     - at least 256 MHz
     - 652 MHz
     - fast_cold
     - 652 to 678 MHz
   * - ota1_pm
     - at least 60 degrees
     - 64.1 degrees
     - slow_hot
     - 64.1 to 68.8 degrees
   * - ota1_gain_nbr
     - at least 40 dB
     - 48.8 dB
     - slow_hot
     - 48.8 to 50.3 dB
   * - ota1_ugf_nbr
     - at least 129.6 MHz
     - 149 MHz
     - fast_cold
     - 149 to 165 MHz
   * - ota1_pm_nbr
     - at least 60 degrees
     - 83.7 degrees
     - slow_hot
     - 83.7 to 85.3 degrees
   * - ota1_headroom
     - at least 50 mV
     - 67 mV
     - slow_hot, 125 C
     - 67 to 137 mV
   * - ota1_output_cm
     - at most 30 mV
     - 8.6 mV
     - slow_hot
     - 6.2 to 8.6 mV
   * - ota1_cm_ringing
     - at most 20 %
     - 0 %
     - all corners
     - no undershoot after the step

The layout is 25,304 um2 and its merged extraction holds 4,239 fF of capacitance. It is clean in drc,
lvs and pex. The tail is 940 uA. The sizer estimates 1,374 uA from vdd at the typical point and at most
2,059 uA at sf, res low, cap low, 125 C, 1.98 V, so the OTA1 of both paths draws 2.75 mA at the typical
point against the plan's 2.0 mA (``nisqal:case:ota1_supply``). The narrowband-real unity-gain frequency
into 7.7 pF of C1 binds the tail, because the sizer and the bench load each output with C1 to ground
(B7 in :doc:`design_review`). A tail switched by ``mode``, which the plan allows, would let
quadrature-2M run on less. The merged extraction holds 28 MOSFET instances for 1,260 fingers, inside
the plan's 40 for one OTA.

Benches
-------

``benches/ota1.sp`` loads one OTA1 with each mode's load, a res_xhigh_po resistor to vcm and a MIM
capacitor per output, and drives it open loop. It prints the gain at 1 kHz, the unity-gain frequency,
the phase margin, the output common mode and the ringing of the output common mode after a 2 uA step
into both outputs. Ringing is the second extreme over the first, both from the final value.

``benches/ota1_headroom.sp`` holds OTA1 in an inverting amplifier of unit gain and ramps the outputs
slowly out to vcm ±0.15 V per side and back in a transient. A DC sweep was tried first and at times
accepted a false point with every node near -0.5 V. Extracted devices are renumbered, so each checked
device has a copy in the bench, driven to the DUT's terminal voltages, that reports its Vdsat. The
figure is the least Vds - Vdsat over the ramp.

Both benches draw the bias current as the bias cell will, vref over a res_xhigh_po reference, so it
follows the resistor corner. They set ``rshunt`` to 1 Tohm, which keeps the operating point off a
false solution with the sense node at a huge voltage.
