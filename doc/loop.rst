Behavioural loop and spectra
============================

The behavioural loop in ``nisqal/behave.py`` is the reference model against which every
transistor-level figure of ``qdsm`` is checked. It simulates both paths of the modulator from
element values (R, C, DAC unit currents, OTA gain, unity-gain frequency and swing), with exact
per-period discretisation, in numpy, and calls no circuit simulator. ``nisqal/spectrum.py`` turns
output codes into the specification's figures. Both serve the long records and the RC drift study
as well.

Loop structure
--------------

Each path has three active-RC stages. With X = x_I + j x_Q for the stage outputs, E = U - V the
input minus the DAC output, time normalised to the period and every R C product at its nominal
value, the model is

.. code-block:: text

   dX1/dt = E + j kc1 X1
   dX2/dt = X1 + j kc2 X2
   dX3/dt = (a1 X2 + a2 X1 + a3 E) / 2
   Y      = X3 - (d2 / 4) V

Stage 1 is the complex resonator at j kc1, stage 2 the resonator at j kc2, and stage 3 an
integrator that sums a1 from stage 2, a2 from stage 1 (its imaginary part through the cross
resistor from the other path) and a3 from the input and from a DAC into its virtual ground. The
quantizer sees Y, and the direct path d2/2 acts at the quantizer. Stage 3 and its paths carry half
weight, so that ±0.5 V at the quantizer is full scale. With kc1 = kc2 = 0 the loop filter is
H(s) = d2/2 + (a3 s^2 + a2 s + a1)/s^3, the prototype of the architecture, and
``loop.ntf_poles`` gives the same poles as ``loop.real_ntf`` for it.

The elements of each path are inputs, one set per path, so that every element can carry its own
mismatch.

.. list-table::
   :header-rows: 1

   * - element
     - connects
     - coefficient, 1/(fs R C)
   * - r1, C1
     - input to stage 1
     - 1
   * - r_cross1
     - stage 1 of the other path to stage 1
     - kc1
   * - r2, C2
     - stage 1 to stage 2
     - 1
   * - r_cross2
     - stage 2 of the other path to stage 2
     - kc2
   * - r3, C3
     - stage 2 to stage 3
     - a1/2
   * - r_ff2
     - stage 1 to stage 3
     - Re(a2)/2
   * - r_ff_cross
     - stage 1 of the other path to stage 3
     - Im(a2)/2
   * - r_ff1
     - input to stage 3
     - a3/2
   * - dac1
     - seven unit currents into stage 1
     - full scale vref/Rref, 1 V times 1/R1
   * - dac3
     - seven unit currents into stage 3
     - a3/2
   * - direct
     - seven unit voltages at the quantizer
     - d2/4 of full scale
   * - thresholds
     - seven comparator thresholds
     - ±0.5 V times (2k - 8)/7

``behave.design`` computes the nominal elements from a coefficient set, R1 and fs, with stages 2
and 3 impedance-scaled by 5 as in ``loop.stage_one``. An RC factor k multiplies every resistance by
k and divides every DAC current by k, because the DAC reference resistor is of R1's type. Every
integrator gain then scales by 1/k while the direct path does not move. ``behave.mismatched`` draws
each element of each path with its own relative sigma from a seeded generator.

Mode files
----------

``nisqal.modes`` reads each field of a mode file on its own first and names the first field that is
missing, of the wrong type or out of its range. It then applies the rules below across fields and
reports every rule that the file breaks in one error, each with the fields involved and their
values. The resonator zeros lie at kc fs / 2 pi, so the signs of kc1 and kc2 give the side of a
complex band. A complex band with kc1 = kc2 = 0 has its zeros at DC and may lie on either side.

.. list-table::
   :header-rows: 1

   * - band
     - rule
     - fields
   * - real
     - bandwidth below fs/2
     - ``bandwidth_hz``, ``fs_hz``
   * - real
     - centre at 0
     - ``centre_hz``
   * - real
     - no cross coupling
     - ``cross_coupling``
   * - complex
     - centre ± bandwidth/2 strictly inside ±fs/2
     - ``centre_hz``, ``bandwidth_hz``, ``fs_hz``
   * - complex
     - kc1 and kc2 of one sign, and the band on that side of DC (an edge at DC is allowed)
     - ``centre_hz``, ``bandwidth_hz``, ``coefficients.kc1``, ``coefficients.kc2``
   * - real
     - fs / (2 bandwidth) at least 16
     - ``fs_hz``, ``bandwidth_hz``
   * - complex
     - fs / bandwidth at least 16
     - ``fs_hz``, ``bandwidth_hz``
   * - both
     - DAC delay at least 0 and below 1 period
     - ``dac_delay``

The oversampling rule is the tighter of the two for a real band, so a real band just below fs/2 is
refused by it alone. Each rule has a file just past and one just inside its bound in ``tests/cases/``
(``tests/test_modes.py``).

Coefficient sets
----------------

The block is built on coefficient sets of its own, one per mode, in ``modes/``. The published
sets of the multi-standard quadrature modulator paper (its Table 1) are kept in ``modes/published/``
to be reproduced and reported. Nothing is built from them. D1 of the paper has no path in this
structure, and the own sets carry d1 = 0.

Each mode's set is made by ``python -m nisqal.sets synthesise MODE``, which prints the table that
the mode file carries. Narrowband-real takes a third-order Butterworth NTF with its zeros at DC,
mapped to the loop by ``loop.ct_coefficients``. Quadrature-2M places kc1 and kc2 on the band first
(see Zeros on the band), starts from the real Butterworth set of the same gain and moves a1, a2, a3
and the direct path to minimise the in-band NTF power. The out-of-band gain at nominal RC is held
to the target, and the largest pole over the study range is kept below 0.97. The targets are tried
from the highest (1.3 for 1 bit, 1.5 for 3 bits) down in steps of 0.05, and the first set that the
acceptance study takes is kept, rounded to four digits. An imaginary a2 under 0.01 is dropped,
because its cross resistor would exceed 500 times R1.

.. list-table:: Own sets, from ``nisqal build`` (``design/reports/loop_sets.rst``)
   :header-rows: 1

   * - mode
     - a1
     - a2
     - a3
     - d2
     - kc1
     - kc2
     - largest pole
     - out-of-band gain
     - NTF zeros
   * - narrowband-real
     - 0.008944
     - 0.08894
     - 0.4441
     - 0.4222
     - 0
     - 0
     - 0.895
     - 1.250
     - DC
   * - quadrature-2M
     - 0.0431
     - 0.2275
     - 0.7986
     - 0.7113
     - 0.04682
     - 0.08719
     - 0.912
     - 1.514
     - 0, 0.954 and 1.776 MHz

The published sets are reproduced by ``tests/test_sets.py``. The real prototype has its largest
pole at 0.53 and an out-of-band gain of 3.2 at nominal RC, and a pole pair at 1.05 at RC 0.76 and
1.62 at RC 0.59. With 1 bit it diverges at -60, -20 and -4 dBFS. On the complex structure the
quadrature-2M set has a gain of 3.73 at nominal RC and a pole outside the unit circle from RC 0.76
down.

Acceptance
----------

A set is built only when it holds at every RC factor of the study range (0.59, 0.65, 0.76, 0.87,
1.0, 1.15, 1.3 and 1.5) and at each of three DAC delays, Ts/2 and Ts/2 ± 3 % of Ts (0.47, 0.5 and
0.53 periods). The ± 3 % is the DLL rows' limit. The plan widens it by the corner spread of DAC1's
own output delay, which is not measured until DAC1 has its delay row. ``sets.accept`` runs the study,
and ``nisqal build`` refuses a mode that fails it.

.. list-table::
   :header-rows: 1

   * - check
     - at
     - bound
   * - largest NTF pole
     - every factor and delay
     - inside the unit circle
   * - out-of-band gain
     - nominal RC, every delay
     - 1.6 for 1 bit, 3.5 for 3 bits
   * - overload at -4 dBFS
     - every factor and delay
     - no counter fires in 200 draws of a 2,048-period hold
   * - ideal SQNR at -6 dBFS, the worst of three tones
     - every factor and delay
     - 10 dB above the mode's SNDR row

The poles and the gains are screened first, and a set that fails them is refused without
behavioural runs. The hold starts each path from its own zero crossing, at 1 MHz in quadrature-2M
and at 189.8 kHz in narrowband-real with Q 135 degrees behind I. Its 200 draws differ in their
initial states, within ±1 mV from seed 1. The SQNR comes from a 16,384-period record in
quadrature-2M and a 32,768-period record in narrowband-real, with the short-form filter.

The three SQNR tones lie near an eighth, a half and seven eighths of the band, each on the nearest
whole bin of its record, so that every tone is coherent. In quadrature-2M they are the tones of the
image-rejection bench. The tones run as the three records of one batch, from the first three seeded
initial states, and the least of their figures is the SQNR of the factor. One tone can read several
dB above another at the same factor and delay, 4.6 dB in quadrature-2M at RC 1.5 and Ts/2, so one
tone alone can miss the worst.

.. list-table:: SQNR tones
   :header-rows: 1

   * - mode
     - record (periods)
     - tones
     - bins
   * - quadrature-2M
     - 16,384
     - 0.25, 1 and 1.75 MHz
     - 32, 128 and 224
   * - narrowband-real
     - 32,768
     - 25.71, 100.9 and 174.0 kHz
     - 13, 51 and 88

The state scales are taken from the largest peak over every factor and delay
(``Acceptance.peaks``). A late DAC raises the peaks at low RC. At RC 0.59 the stage-1 peak of
quadrature-2M at unit scale is 0.85 at Ts/2 and 1.00 at 0.53 Ts, and the stage-2 peak of
narrowband-real is 12.19 and 16.50.

.. list-table:: Acceptance of the own sets, from ``python -m nisqal.sets accept modes/MODE.toml --workers 3``
   :header-rows: 1

   * - mode
     - worst SQNR
     - its tone, RC and delay
     - largest pole over the range
     - out-of-band gain at nominal RC, 0.47, 0.5 and 0.53 Ts
     - draws overloaded
   * - narrowband-real
     - 86.1 dB
     - 25.71 kHz, RC 1.5, 0.47 Ts
     - 0.935 at RC 1.5
     - 1.27, 1.25, 1.27
     - 0 at every factor and delay
   * - quadrature-2M
     - 73.4 dB
     - 1.75 MHz, RC 1.5, 0.5 Ts
     - 0.946 at RC 1.5
     - 1.54, 1.51, 1.55
     - 0 at every factor and delay

At RC 1.5 the quadrature-2M tones read 73.4 to 80.3 dB over the three delays. The set of
``tests/test_sets.py`` aimed at an out-of-band gain of 1.28 with 1 bit holds at every factor at
Ts/2, but at RC 0.59 and 0.53 Ts one of its 200 held draws overloads.

Zeros on the band
-----------------

Stage 3 holds one NTF zero at DC, and the resonators put the other two at kc fs / 2 pi.
``sets.place_zeros`` chooses them to minimise the in-band power of the NTF numerator, with the mean
of the three zero frequencies kept within 4.5 % of the bandwidth from the band centre. The
specification's rule, checked by ``sets.zeros_on_band`` on the zeros of the discrete-time loop, is
every zero inside the band and the mean within 5 %. For quadrature-2M the mean is 0.910 MHz. The
published kc put the zeros at 0.89 and 1.86 MHz at the paper's 64 MHz, and at 1.77 and 3.73 MHz at
128 MHz, outside the band.

State scaling, R and C
----------------------

Each stage output is held at a scale s of its normalised state, set through the C banks. A path
that carries coefficient k from a stage of scale s_i into a stage of scale s_j and capacitor C has
R = s_i / (s_j fs k C), with s_i = 1 from the input. C1 = 1/(s1 fs R1). C2 and C3 put a
unit-coefficient path from stage 1 at five times R1, are at least 50 fF, and are large enough that
no resistor into their stage exceeds 2 MOhm (``loop.elements``). The scale of each stage is the
largest, to two digits, at which its peak over the study, at -4 dBFS and every RC factor, times 1.3
fits its OTA (``loop.state_scales``). Stage 3 is held to half scale or less, with the ladder and the
direct path scaled with it.

R1 is the largest value that keeps C1 at 1 pF or more in the fastest mode, unless the noise limit
asks for less (``loop.choose_r1``). C1 = 1/(s1 fs R1), so quadrature-2M, with the larger s1 fs, sets
the floor at 1/(0.23 x 128 MHz x 1 pF) = 33.97 kOhm. The first build took the narrowband-real noise
limit, 119.6 kOhm, and the extracted DAC1 showed that level to be too high for the parasitics of a
layout. A code line beside an output coupled 22 fF, so one toggle put 4.4 unit periods of a 1.19 uA
unit's charge on that output, and the OTA1 input, the DAC1 output junctions and the wiring against
C1 of 242 fF left a feedback factor near 0.45 (D10 and B7 in :doc:`design_review`). At 33.97 kOhm
the unit is 4.21 uA and the same coupling is about 1.2 unit periods before any shielding.

The noise limit counts, for each differential path at 125 C, the two R1 bodies, DAC1 at six R1
bodies (4kT/R1 of current noise each, the plan's figure for degenerated units until the rebuilt DAC1
measures its own) and OTA1's input-referred density of 1.11e-15 V^2/Hz, the 14.8 uV rms over 2 to
200 kHz that the plan's review of revision 3 records for the first OTA1 (``loop.noise_density``).
The in-band noise must stay 6 dB below the level at which the -6 dBFS test tone meets the mode's
SNDR row. Narrowband-real allows 83.4 kOhm and quadrature-2M 173 kOhm, so the C1 floor sets R1. The
loop report of ``nisqal build`` (``design/reports/loop_sets.rst``) prints the noise-limited SNR of
each mode at the chosen R1.

.. list-table:: Noise-limited SNR of the -6 dBFS tone at R1 = 33.97 kOhm, from ``nisqal build``
   :header-rows: 1

   * - mode
     - noise-limited SNR
     - SNDR row plus 6 dB
   * - narrowband-real
     - 79.5 dB
     - 76 dB
   * - quadrature-2M
     - 72.5 dB
     - 66 dB

.. list-table:: Scales and swing requirements, from ``nisqal build``
   :header-rows: 1

   * - mode
     - stage
     - scale
     - requirement, V a side
     - OTA carries, V a side
   * - narrowband-real
     - 1, 2, 3
     - 0.059, 0.027, 0.18
     - ±0.149, ±0.290, ±0.290
     - ±0.15, ±0.29, ±0.29
   * - quadrature-2M
     - 1, 2, 3
     - 0.23, 0.15, 0.28
     - ±0.149, ±0.273, ±0.287
     - ±0.15, ±0.29, ±0.29

The scales are smaller than those of the first level because the acceptance study now also runs the
DAC at 0.47 and 0.53 Ts, and a late DAC raises the peaks at RC 0.59 (see Acceptance). The
coefficients did not change. OTA1 keeps the ±0.15 V a side that it was sized for. Its loads changed
with R1 and the scales, so it was sized again (:doc:`ota1`).

.. list-table:: R and C of one path at R1 = 33.97 kOhm, from ``nisqal build``
   :header-rows: 1

   * - element
     - narrowband-real
     - quadrature-2M
   * - C1
     - 7,700 fF
     - 1,000 fF
   * - C2
     - 198.6 fF
     - 70.5 fF
   * - C3
     - 129.4 fF
     - 50.0 fF
   * - R2
     - 169.8 kOhm
     - 169.8 kOhm
   * - R3
     - 2.00 MOhm
     - 1.94 MOhm
   * - RFF1, input to stage 3
     - 1.49 MOhm
     - 699 kOhm
   * - RFF2, stage 1 to stage 3
     - 440 kOhm
     - 564 kOhm
   * - Rcross1
     - none
     - 166.9 kOhm
   * - Rcross2
     - none
     - 1.27 MOhm
   * - DAC1 full scale
     - 29.44 uA
     - 29.44 uA

OTA1's resistive load is 122.5 kOhm in narrowband-real and 73.2 kOhm in quadrature-2M. C2 and C3 of
quadrature-2M are small against their own virtual grounds. Their floor is set with OTA2 and OTA3
from the capacitance measured there, as the plan asks, when those stages are built.

The paper's Tables 5 to 7 are compared as ratios only. With the published WCDMA set at the paper's
64 MHz, R1 = 15.625 kOhm, 1 pF in every stage and every state at unit scale, ``loop.elements``
gives R3, RFF1, RFF2, RFF3 and the two cross resistors within 0.3 % of the paper's ratios to R1.

The paper's Table 7 names the cross resistors Ri1 and Ri2. With 1 pF in every stage at 64 MHz,
Ri1 = 179.6 kOhm gives 1/(fs R C) = 0.0870 and Ri2 = 85.41 kOhm gives 0.1830, so Ri1 carries the kc2
of Table 1 (0.087) and Ri2 its kc1 (0.183). By coefficient, Rcross1 is the paper's Ri2 and Rcross2
its Ri1. The equal capacitors do not tell the stage. The paper's equations 8 and 9 put the kc2 pole
on the stage that the A2 path taps, which is stage 1 when stage 3 is the summing integrator, so the
paper places Ri1 and kc2 on stage 1, as the index suggests, where the project places kc1. The two
orders give the same NTF zeros but not the same poles. The extracted text of Figures 4, 9 and 13
keeps their labels but not where they sit, so no figure shows the order. Figure 9 names a single
Rcross beside R1, and Figure 4 groups the kc1 values under k11 to k13 without showing where that
block sits. Equation 6 and the A3 term of equation 8 could not be read, and the signs and brackets
of equations 8 and 9 are lost. Table 6 (WLAN at 240 MHz) does not give Table 1's 0.406 and 0.181
with either of its capacitors and was not used.

RC drift study
--------------

``nisqal study`` runs the behavioural loop of each mode at every RC factor of the study range and
prints the drift table. It is the only evidence at the RC extremes that ngspice cannot reach,
because ngspice drops the temperature coefficient of res_xhigh_po. A res_xhigh_po body of 5.73 um by
80 um reads 28.230, 28.231 and 28.222 kOhm in ngspice at -40, 27 and 125 C, where the model card's
coefficient gives 33.08, 28.09 and 22.02 kOhm (``tests/test_resistor_temperature.py``).

.. list-table::
   :header-rows: 1

   * - figure
     - run
     - limit
   * - SNDR at -6 dBFS
     - 16,384 or 32,768 periods with the input noise of R1, Rcross1, OTA1 and DAC1 at 125 C, as the
       choice of R1 budgets it (``loop.noise_density``)
     - the mode's SNDR row
   * - out-of-band gain
     - the linearised behavioural loop with the mode switch
     - 1.6 for 1 bit and 3.5 for 3 bits, at nominal RC
   * - maximum stable input
     - one run for each of -5 to 0 dBFS, held for a full tone cycle from each path's zero crossing,
       unstable when a counter fires or a stage leaves its OTA's swing
     - -4 dBFS
   * - stage swing
     - 200 draws of a -4 dBFS hold of 8,192 periods, at the mode's state scales
     - the OTA's swing, ±0.15 V a side for OTA1 and ±0.29 V for OTA2 and OTA3
   * - longest end-code run
     - the same holds, one counter per path
     - the run length over 1.5

.. list-table:: Drift table at R1 = 33.97 kOhm, from ``nisqal study --workers 3 --recovery``
   :header-rows: 1

   * - mode
     - SNDR
     - maximum stable input
     - largest swing, V differential (stages 1, 2, 3)
     - longest run
   * - narrowband-real
     - 78.9 to 79.2 dB
     - -2 dBFS at every factor
     - 0.238 at RC 0.76, 0.388 and 0.432 at RC 0.59
     - 12 at RC 0.59
   * - quadrature-2M
     - 69.3 dB at RC 1.5 to 72.1 dB
     - -2 dBFS at RC 0.59, -1 or 0 dBFS elsewhere
     - 0.201, 0.355, 0.397 at RC 0.59
     - 2 at RC 0.59 and 0.65

Every figure holds at every factor. ``tests/test_study.py::test_drift_over_the_rc_range_holds`` runs
the study and fails when a figure misses without being named on the pending list, or when a row
stays there while every figure holds. The narrowband-real SNDR sits 3 dB above the row plus its
6 dB margin, and the thermal noise sets it at every factor. At the first level, with R1 at
119.6 kOhm and the noise counted as six R1 bodies, the quadrature-2M SNDR at RC 1.5 read 67.4 dB.
It now reads 69.3 dB, 1.9 dB more and not the 6 dB that the fourfold lower R1 alone would give,
because the noise now also counts DAC1 at six R1 bodies, Rcross1 and OTA1 through its noise gain of
1.28 (``loop.noise_gain``), and because at RC 1.5 the quantization noise is close to the thermal
noise (an ideal SQNR of 73.4 dB for the worst tone, under Acceptance).

Mode switches
-------------

C1 is a bank switched by ``mode``. The part that quadrature-2M uses, 1 pF, is always connected. In
narrowband-real the rest of its C1 is connected through a transmission gate at the virtual-ground
side, and in quadrature-2M that gate is off and its part is left out of the loop. The gate's
on-resistance Ron in series with the switched part Cs of a bank C adds a direct path to the
integrator. A constant input current I ramps the bank at I/C and adds a step of
I Ron (Cs/C)^2, which settles with the time constant Ron Cs (C - Cs)/C. The behavioural loop models
the switched part as a state of its own (``behave.Stage``, ``switched_capacitance`` and
``switch_ohms``), checked against that step in
``tests/test_behave.py::test_mode_switch_in_series_by_hand``.

``nisqal.size.switch`` measures one finger of the gate, an NMOS and a PMOS of 5 um at 0.15 um with
their gates at the rails, with ngspice at every process, at -40, 27 and 125 C and at 1.62, 1.8 and
1.98 V. The terminals sit 10 mV apart, at 1.0 V and every 5 mV across the swing that the gate's node
sees. A gate of n fingers reads 1/n of one finger. The worst reading over every point and level sets
the size, because the gate has a dead zone below 1.0 V. At ss, -40 C, 1.62 V one finger reads
55.2 kOhm at 1.0 V (``tests/test_switch.py::test_fingers_divide_the_resistance_of_one``) and
303 kOhm at 0.90 V.

The mode gate must be at most R1/10 at its worst point. Its node sees the drop across the gate
itself and the virtual ground's common-mode error. At R1/10 the gate carries the switched share of
the stage-1 current, whose peak is the -4 dBFS input against the full-scale DAC, so the node moves up
to 71 mV a side from the virtual ground, which may itself sit 50 mV from 1.0 V (review R3). The gate
is therefore sized over terminals within 121 mV of 1.0 V (``switch.mode_swing``), and the clear gate
over the swing of the stage it clears plus the same 50 mV.

.. list-table:: Switch sizes at R1 = 33.97 kOhm, from ``nisqal study --workers 3 --recovery``
   :header-rows: 1

   * - gate
     - fingers of 5 um at L 0.15 um, NMOS and PMOS alike
     - width
     - Ron at the worst point
     - worst point
   * - mode switch
     - 90
     - 450 um
     - 3.36 kOhm, limit 3.40 kOhm
     - ss, -40 C, 1.62 V, terminals at 0.900 V
   * - clear switch
     - 90
     - 450 um
     - 3.36 kOhm
     - ss, -40 C, 1.62 V, terminals at 0.900 V

With the terminals at 1.0 V alone the worst point would be sf, -40 C, 1.62 V, at 107 kOhm a finger,
and 32 fingers would meet R1/10. The clear switch is sized under `Overload and recovery`_. C2 and C3
alone would need 2 fingers for the same clear. The gates' capacitance is not yet counted in OTA1's
load or at the virtual ground (R18-2 in :doc:`design_review`).

``nisqal study`` runs the drift study with the mode gate in the narrowband-real bank. The RC
product falls as the temperature rises, and the gate conducts better, so each RC factor takes the
gate's worst Ron over the grid temperatures that bracket every temperature at which that factor can
occur (``study.temperatures_at``). RC 0.59 and 0.65 occur only above about 89 C, and take the worst
of 27 and 125 C, 0.287 kOhm. RC 0.76 to 1.5 take the gate at -40 C, 3.36 kOhm. Paired with the cold
gate, as an earlier run of ``nisqal study`` paired every factor, RC 0.59 was unstable at every
amplitude with an out-of-band gain of 2.78, so the pairing decides that factor. The out-of-band gain is that of the linearised behavioural loop
(``behave.out_of_band_gain``), which equals ``loop.ntf_response`` for an ideal switch
(``tests/test_behave.py::test_linear_ntf_matches_loop_py``). It is judged at nominal RC against 1.6
for 1 bit, as the acceptance rule does.

.. list-table:: Narrowband-real with the mode switch, from ``nisqal study --workers 3 --recovery``
   :header-rows: 1

   * - RC factor
     - mode gate
     - out-of-band gain
     - stage-1 swing, V differential
     - maximum stable input
   * - 0.59
     - 0.287 kOhm
     - 1.92
     - 0.218
     - -2 dBFS
   * - 0.65
     - 0.287 kOhm
     - 1.71
     - 0.146
     - -2 dBFS
   * - 0.76
     - 3.36 kOhm
     - 1.78
     - 0.238
     - -2 dBFS
   * - 0.87
     - 3.36 kOhm
     - 1.55
     - 0.190
     - -2 dBFS
   * - 1.0
     - 3.36 kOhm
     - 1.39
     - 0.150
     - -2 dBFS
   * - 1.15 to 1.5
     - 3.36 kOhm
     - 1.24 to 1.28
     - 0.090 to 0.119
     - -2 dBFS

At nominal RC the out-of-band gain of 1.39 fits the 1-bit limit with the gate at its worst point.
Quadrature-2M has no switched part, and its rows are those of the ideal loop.

Overload and recovery
---------------------

``nisqal study --recovery`` drives each mode at 0 and +2 dBFS for 256 periods and then at -6 dBFS
for 512, with the OTA outputs clipped at twice the swing that each carries, over 20 draws at every RC
factor. Both gates take their measured Ron at the typical point and at the worst point of the clear,
or the clear gate takes the values of ``--switch-ohms TYPICAL WORST``. Without the detector the
counters still count and nothing is cleared.

The clear length and the clear gate are chosen together at the worst point (``switch.clear_switch``).
Each capacitor is taken at high capacitance, 1.136 times nominal, and the clear gate at its largest
Ron over the levels within the swing a side of the stage that it clears and the 50 mV of common-mode
error, 0.20 V for C1 and 0.34 V for C2 and C3. The clear switch sits across the whole bank, so in narrowband-real the switched part of C1
discharges through the mode gate in series with the clear gate. The residue is the largest share of
either state of the bank that is left. A clear lasts at most 18 periods, the counter's run length,
and the clear gate has at most 100 fingers, 500 um a device.

.. list-table:: Clear at R1 = 33.97 kOhm, from ``nisqal study --workers 3 --recovery``
   :header-rows: 1

   * - figure
     - value
   * - clear length
     - 16 periods
   * - clear gate
     - 90 fingers of 5 um at L 0.15 um, NMOS and PMOS alike, 3.36 kOhm at the worst point
   * - residue at the worst point
     - 0.99 % of the narrowband-real C1 bank, ss, -40 C, 1.62 V
   * - fewest fingers at 17 and 18 periods
     - 81 and 73
   * - clear of 15 periods or less
     - more than 100 fingers

The mode gate in series sets the clear length. With the 3.36 kOhm clear gate the bank keeps 0.99 %
after 16 periods, where exp(-L Ts/(R C)) of the whole C1 alone gives 0.023 %. The shortest clear is
taken, since a longer one holds the loop off for longer. A clear of 18 periods would save 17 fingers.

.. list-table:: Periods after the return until the last firing or clear, worst over draws and factors, from ``nisqal study --workers 3 --recovery``
   :header-rows: 1

   * - mode
     - gates at
     - no detector
     - clear of 16 periods
   * - narrowband-real
     - typical point
     - 225, with 44 of the 320 draws not recovered
     - 24
   * - narrowband-real
     - worst point
     - 50
     - 28
   * - quadrature-2M
     - typical point
     - 7
     - 27
   * - quadrature-2M
     - worst point
     - 7
     - 25

Every set overloaded in every draw. With the typical gates and without the detector, narrowband-real
still fired after the first 64 periods of the return in all 20 draws from +2 dBFS at RC 0.59 and
0.65 and in 4 draws from 0 dBFS at RC 0.59. With the clear every draw recovered. The project row
``recovery`` therefore sees a clear that does nothing in narrowband-real at the low RC factors. The
rest of review C4 stays on the pending list as ``nisqal:case:recovery_row``.

A transmission gate of 10 um NMOS and PMOS at 0.15 um, the gate of review V7, with both terminals
near 1.0 V, measures 1.56 kOhm at tt, 27 C, 1.8 V, 30.6 kOhm at ss, -40 C, 1.62 V and 0.258 kOhm at
ff, 125 C, 1.98 V (``python -m nisqal.predict v7``).

Long-record figures
-------------------

From ``nisqal study --long`` at nominal RC. The maximum stable input is the highest amplitude at
which at most 1 % of 200 draws of a 2,048-period hold fail (review C2).

.. list-table::
   :header-rows: 1

   * - mode
     - ideal SQNR at -6 dBFS
     - record
     - maximum stable input
   * - narrowband-real
     - 99.4 dB
     - 32,768 periods
     - -2 dBFS
   * - quadrature-2M
     - 98.0 dB
     - 16,384 periods
     - -1 dBFS

Figures
-------

The figures are written by ``python -m nisqal.plots --workers 8``, which names itself in each PNG's
metadata.

.. figure:: figures/ntf.png

   NTF magnitude of both own sets at nominal RC.

.. figure:: figures/spectrum_q2m.png

   Output spectrum of quadrature-2M, a -6 dBFS tone at 1 MHz, 16,384 periods, Hann window.

.. figure:: figures/sndr_rc.png

   SNDR at -6 dBFS over the RC range, ideal for the worst tone and DAC delay and with the stage-1
   noise at 125 C, with the SNDR rows dotted.

Operation
---------

Each period is split at the DAC edge, half a period after the sampling edge. Over each part the DAC
currents are held, the input is taken as linear in time, and the state moves by the exact matrix
exponential of the node equations. The quantizer samples Y at the start of the period, drives its
seven cells from the seven comparators (with 1 bit, all cells from the middle comparator), and the
DAC takes the new code at the edge. The direct path uses the code held at the sampling instant.

Each OTA is a one-pole voltage amplifier of DC gain A and unity-gain frequency fu. With fu finite
the virtual ground is a state of its own, and with fu infinite it follows the output as x/A. Input
capacitance can be given. An infinite gain and fu give the ideal integrator. Each output is clipped
at its swing at the end of every substep (``Loop.substeps`` per part of the period).

Each path has its own overload counter. A period counts when the path sits at an end code (0 or 7
with 3 bits, any code with 1 bit) equal to its code of the period before, and the counter restarts
when the code changes. When either counter reaches the run length, switches of resistance
``clear_ohms`` close across C1, C2 and C3 of both paths for ``clear_length`` periods, and both
counters are held at zero during the clear. The off resistance of the switches,
``switch_off_ohms``, stays across the capacitors at all times as leakage.

``behave.simulate`` runs a batch of records that share the input and differ in their initial state,
and returns for each record and period the codes, the quantizer inputs, the stage outputs, the
counter firings and the clear periods.

Spectra
-------

The codes of each record pass a decimation filter before a coherent, rectangular-window FFT. The
filter is an equiripple FIR from ``scipy.signal.remez`` with at most 0.05 dB of pass-band ripple.
Its stop band starts at the lowest edge, in 1 kHz steps, at which the measured rejection is at least
100 dB. Narrowband-real uses the real low-pass, quadrature-2M the same prototype moved to the band
centre. The filter runs from the first code, and the settling periods of the record are discarded,
which must be at least the filter length less one.

.. list-table:: Short forms
   :header-rows: 1

   * - mode
     - settle and filter start-up
     - record
     - tone bin
     - filter taps
     - stop band beyond
   * - quadrature-2M
     - 192
     - 512
     - 4 (1.0 MHz)
     - 161
     - -3.723 and 5.723 MHz
   * - narrowband-real
     - 256
     - 1,024
     - 3 (189.8 kHz)
     - 225
     - ±1.445 MHz

Each filter leaves 31 periods of the settling to the loop itself. SNDR is the tone bin over the sum
of the other in-band bins, with the band taken as f_low <= k fs/N < f_high. The DC bin counts as
neither tone nor noise in either kind of band, because the offset of a path is not noise.
Quadrature-2M therefore has 6 noise bins. Narrowband-real has 2 in each path, and I and Q are pooled.

Image rejection is the worst of the three ratios of a tone bin to its mirror bin, from one complex
record with three tones (``behave.image_tones``, each started at its Newman phase so that their sum
peaks 1.1 dB lower than in phase). It takes the real low-pass with edge f_high, so that the mirrors at
negative frequencies pass.

A stability run holds one amplitude through the first positive and first negative peak of each
path (``behave.stability_run``). I starts at its rising zero crossing after the settling periods,
and Q at its own zero crossing nearest to that start, the earlier of two equally near. Q 90 degrees
behind I thus starts a quarter cycle before I, at its falling zero crossing, and the window of
three quarters of a cycle from I's start holds both peaks of both paths. No path starts with a
step. The run is unstable when an overload counter fires or a stage output leaves its swing budget
inside the window, which runs from the first path's start. The maximum stable input is the highest
amplitude below the first unstable one.

Spread of a short record
------------------------

Two loops that differ slightly part after a few hundred periods, so a short record of a
transistor-level run and of the behavioural loop are two independent draws. The short form is
judged against the 0.5 to 99.5 percentile band of 200 behavioural records that differ only in their
initial state (``behave.short_form_band``, initial stage outputs drawn uniformly within ±1 mV from
seed 1). A band of this kind leaves about one record in a hundred outside by construction. On the
own quadrature-2M set a band from 200 records held 98.2 % of fresh records on average and 96.9 % at
worst over 20 pairs of seeds (``python -m nisqal.behave coverage``), so one comparison fails falsely
more often than that (B8 in :doc:`design_review`). The
figures below come from ``python -m nisqal.behave``, at -6 dBFS, on the own sets.

.. list-table:: Spread of the short form
   :header-rows: 1

   * - mode
     - 16,384-period SNDR
     - short-form median
     - band of 200 records
   * - quadrature-2M
     - 97.5 dB
     - 91.6 dB
     - 84.0 to 100.6 dB
   * - narrowband-real
     - 100.6 dB
     - 91.1 dB
     - 80.3 to 104.6 dB

The long record lies inside the band in both modes, and both short forms read low, by a median of
5.9 dB in quadrature-2M and 9.5 dB in narrowband-real. A 225-tap filter takes off only 1.0 dB at
0.4 MHz and 10.8 dB at 0.8 MHz (``python -m nisqal.behave``), and the steep 1-bit noise there leaks into the two noise bins of each path
through the rectangular window. The quadrature-2M set puts its zeros inside the band, so its noise
rises at both band edges, where the 161-tap filter takes off 0.2 dB at 2.2 MHz and 0.9 dB at 2.6 MHz. The behavioural band is computed
on the same record, filter and window as the transistor-level figure, so the comparison holds.
``tests/test_short_form.py`` also holds the 16,384-period figure inside the band on two test loops,
the published quadrature-2M set and a 1-bit Butterworth set of out-of-band gain 1.5.

Run time
--------

Measured with ``python -m nisqal.behave`` on one thread. The run times vary by about a quarter from
run to run on this machine.

.. list-table::
   :header-rows: 1

   * - mode
     - one short record
     - one 16,384-period record
     - 200 short records with their figures
   * - quadrature-2M
     - 0.14 s
     - 3.28 s
     - 1.72 s
   * - narrowband-real
     - 0.31 s
     - 3.17 s
     - 3.39 s

Checks
------

.. list-table::
   :header-rows: 1

   * - figure
     - second calculation
     - test
   * - NTF magnitude
     - ``loop.ntf_response`` against the cross spectrum of quantization error and output
       (``spectrum.ntf_from_run``) of the 16,384-period runs of the tests, printed by
       ``python -m nisqal.plots ntf``. At nominal RC the own quadrature-2M set reads -62.16 dB at
       0.5 MHz against -62.24 dB and 3.28 dB at 20 MHz against 3.28 dB. A real 3-bit Butterworth
       loop of out-of-band gain 1.5 reads -93.72 dB at 102.8 kHz against -93.21 dB and 3.51 dB at
       9.998 MHz against 3.51 dB.
     - ``tests/test_behave.py::test_ntf_of_the_complex_loop_matches_loop_py`` at RC 1.0 and 1.3
       and ``::test_ntf_of_a_real_loop_matches_loop_py``, within 1 dB, and ``tests/test_plots.py``
       for the command
   * - finite gain
     - x1 = A u (1 - exp(-t/((A + 1) Ts))) by hand
     - ``::test_finite_gain_integrator_by_hand``
   * - unity-gain frequency
     - the ramp scaled by 1/(1 + 1/(2 pi fu R C)) by hand
     - ``::test_unity_gain_frequency_slows_the_integrator_by_hand``
   * - DAC full scale
     - 1 V per period on stage 1 at code 7 by hand
     - ``::test_full_scale_dac_ramps_stage_one_by_one_volt_per_period``
   * - cross coupling
     - stage 1 alone turns by kc1 per period, anticlockwise
     - ``::test_cross_resistor_turns_stage_one_at_positive_frequency``
   * - clear
     - exp(-1) per period for a switch of R1 across C1 by hand
     - ``::test_clear_switch_discharges_by_hand``
   * - image rejection
     - ``loop.stf_response`` at +f and -f for a 3 % R1 mismatch in the I path of the own
       quadrature-2M set, 35.82, 35.07 and 34.22 dB against 35.76, 34.90 and 34.37 dB from the run.
       At 1 % the loop's own image spur, 67.6 dB below the tone at bin 7, moves that bin by
       0.68 dB, a listed miss.
     - ``tests/test_behave.py::test_image_rejection_of_an_r1_mismatch_by_hand``, within 0.4 dB
   * - SNDR, image rejection, stability
     - synthetic records with figures known by hand
     - ``tests/test_spectrum.py``
   * - spread
     - 200 records against a 16,384-period record, and two loops 1e-4 apart in a3
     - ``tests/test_short_form.py``

Limits of the model
-------------------

The model holds no thermal noise, no comparator offset or delay, no DAC switching transient and no
clock jitter. Clipping acts at substep ends only.

One run from one initial state is one draw. Near the maximum stable input the verdict changes from
draw to draw, so a single run there says little, and a hold of three quarters of a cycle reads the
figure higher than a long hold (C2 and C3 in :doc:`design_review`).
