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
of the other in-band bins, with the band taken as f_low <= k fs/N < f_high. Quadrature-2M has 7
noise bins. Narrowband-real has 3 in each path, with DC among them, and I and Q are pooled.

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
seed 1). A band of this kind leaves about one record in a hundred outside by construction. The
figures below come from ``python -m nisqal.behave``, at -6 dBFS, on the stand-in loops named in
the next section.

.. list-table:: Spread of the short form
   :header-rows: 1

   * - mode
     - 16,384-period SNDR
     - short-form median
     - band of 200 records
   * - quadrature-2M
     - 98.7 dB
     - 98.9 dB
     - 93.7 to 105.2 dB
   * - narrowband-real
     - 107.0 dB
     - 97.8 dB
     - 90.1 to 113.2 dB

The long record lies inside the band in both modes. The narrowband-real short form reads a median
9 dB low. A 225-tap filter takes off only 1 dB at 0.4 MHz and 11 dB at 0.8 MHz, and the steep
1-bit noise there leaks into the three in-band bins through the rectangular window. The behavioural band is computed
on the same record, filter and window as the transistor-level figure, so the comparison holds.

Stand-in loops
--------------

Until each mode has its own coefficient set, quadrature-2M runs on the published set with 3 bits,
and narrowband-real on a third-order Butterworth NTF of out-of-band gain 1.5 with its zeros at DC,
mapped to the loop by ``loop.ct_coefficients`` with 1 bit (``behave.stand_in_loops``). The mapping
matches the loop filter sample by sample to the pulse responses of the three paths and the direct
path, and reproduces the published set from its own poles. On this structure the published
quadrature-2M set has an out-of-band gain of 3.73 at nominal RC, and its largest pole is 1.20 at
RC 0.76 and 1.81 at RC 0.59.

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
     - 0.15 s
     - 2.34 s
     - 1.81 s
   * - narrowband-real
     - 0.28 s
     - 2.76 s
     - 2.18 s

Checks
------

.. list-table::
   :header-rows: 1

   * - figure
     - second calculation
     - test
   * - NTF magnitude
     - ``loop.ntf_response``, from the cross spectrum of quantization error and output of the
       16,384-period runs of the tests. At nominal RC quadrature-2M reads -65.62 dB at 0.5 MHz
       against -65.49 dB and 2.57 dB at 20 MHz against 2.56 dB. The real 3-bit loop reads
       -93.72 dB at 102.8 kHz against -93.21 dB and 3.51 dB at 10 MHz against 3.51 dB.
     - ``tests/test_behave.py::test_ntf_of_the_complex_loop_matches_loop_py`` at RC 1.0 and 1.3
       and ``::test_ntf_of_a_real_loop_matches_loop_py``, within 1 dB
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
     - ``loop.stf_response`` at +f and -f for a 1 % R1 mismatch in the I path, 45.36, 44.98 and
       44.55 dB against 45.36, 44.93 and 44.80 dB from the run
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
