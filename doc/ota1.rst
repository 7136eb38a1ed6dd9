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
that carries a2, in parallel 133.8 kOhm in quadrature-2M and 230 kOhm in narrowband-real at the
nominal corner, with C1 and 50 fF of wiring. C1 is 242 fF in quadrature-2M and 1,898 fF in
narrowband-real, because stage 1 is held to the ±0.15 V per side that OTA1 carries. R1 is 119.6 kOhm,
the noise limit of narrowband-real, which is below the 144.7 kOhm that the 0.2 pF floor of C1
allows. A search takes the least tail current, then the least compensation and input area, and the
fewest PMOS units. The report names the worst grid point of every requirement and the requirement
that set each size.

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
instance, gave the same figures to the digits shown. Each row holds at tt, slow_hot and fast_cold, and the headroom row also at
-40, 27 and 125 C at each corner.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - at
     - range
   * - ota1_gain
     - at least 40 dB
     - 44.1 dB
     - slow_hot
     - 44.1 to 46.7 dB
   * - ota1_ugf
     - at least 256 MHz
     - 398 MHz
     - fast_cold
     - 398 to 426 MHz
   * - ota1_pm
     - at least 60 degrees
     - 64.3 degrees
     - slow_hot
     - 64.3 to 69.6 degrees
   * - ota1_gain_nbr
     - at least 40 dB
     - 46.5 dB
     - slow_hot
     - 46.5 to 48.8 dB
   * - ota1_ugf_nbr
     - at least 129.6 MHz
     - 147 MHz
     - fast_cold
     - 147 to 164 MHz
   * - ota1_pm_nbr
     - at least 60 degrees
     - 80.0 degrees
     - slow_hot
     - 80.0 to 82.5 degrees
   * - ota1_headroom
     - at least 50 mV
     - 90 mV
     - slow_hot, 125 C
     - 90 to 138 mV
   * - ota1_output_cm
     - at most 30 mV
     - 5.2 mV
     - fast_cold
     - 4.4 to 5.2 mV
   * - ota1_cm_ringing
     - at most 20 %
     - 0 %
     - all corners
     - no undershoot after the step

The layout is 19,924 um2 and its wiring adds 1,924 fF. It is clean in drc, lvs and pex. The sizer
estimates 462 uA from vdd at the typical point, of which 280 uA is the tail, inside the plan's 1.3 mA
for the OTA1 of both paths. The merged extraction holds 28 MOSFET instances for 474 fingers, inside
the plan's 40 for one OTA. The narrowband-real unity-gain frequency binds the tail, because the
sizer and the bench load each output with C1 to ground, 1.9 pF in that mode (B7 in
:doc:`design_review`).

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
