Tone through the modulator
==========================

We ran a -3 dBFS tone at 1 kHz through the whole modulator on transistors at ss_cold, with the
drawn core extracted, and compared the decimated bitstream with the model on the same input. The
circuit is the density bench's: both samplers and integrator 1 are their extracted layouts, every
other block is its schematic, and no mismatch is simulated. The run is outside CI.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - command
     - ``make tone`` (``signoff sim signoff/kumsid.toml tone --corner ss_cold --samples 0``)
   * - commit
     - 593676d
   * - corner
     - ss_cold (ss devices, 1.08 V, 0 C, slow resistors and capacitors)
   * - circuit
     - transistors, extracted integrator 1 and samplers; model with parameters from transistor
       block benches at ss_cold
   * - run time
     - 47.7 minutes on one thread of a shared machine: 17.8 for the block benches, 5.0 for the
       offset readings and 24.9 for the transient

Bench
-----

The bench is benches/tone.py. Each input pin is driven through 1 kOhm with 1 pF to ground, as in
every whole-circuit bench (kumsid/sim.py), and a sine of 0.2121 V on each side is added in series
with the 0.6 V common mode, so the tone is 0.4243 V peak differential (half power of the +-0.6 V
full scale). The tone starts at the first rising clock edge, 2.5 us into the run, and the record
runs 289 cycles. The first 32 cycles are start-up, which takes about 18 cycles at ss_cold, and the
256 cycles after them hold exactly one period of the tone.

The trim code comes from the same four offset readings as in the density bench (codes 15, 16, 16,
15 at 27 C and 1.2 V). The transient runs in segments through sim.transient with the density
bench's decision check, so a segment that loses a decision at the default tolerance runs again at
the tight options. The tone source keeps its phase across segments because each restarted deck is
told its absolute start time.

The bitstream is read a quarter of a period after the rising clock edge that follows each decision,
and it goes through a sinc^3 filter decimating by 32 (estimators.sinc3_decimate, 94 taps, a group
delay of 46.5 cycles). Only outputs whose whole window lies after cycle 32 are compared, which
leaves six in the period.

The model (kumsid/model.py) runs on the source voltage at each cycle's sampling instant, half a
period after the rising edge. Its parameters come from parameters.measure at ss_cold, the block
benches of the model bench run one after another in the same job. Its offset and trim step are those
of the offset readings, and it gets the same trim code. The noise terms are set to zero, because
the transient carries no noise.

Results
-------

The readings gave an untrimmed offset of -0.099 mV and a step of 0.735 mV, so the code is 16. No
segment lost a decision, and none of the 288 decisions differs from the sign of the comparator input
(the smallest input was 0.278 mV). Six of the 37 segments stopped with a time step too small and
went through at reltol 9e-4, segment 4 only at 7e-4 after a second stop.

The integrator outputs, held at the end of each phase over the counted cycles, against the window
of 0.35 to 0.75 V on each single-ended output:

.. list-table::
   :header-rows: 1

   * - output
     - highest
     - lowest
     - common mode
     - largest differential
   * - x1
     - 0.698 V
     - 0.394 V
     - 0.538 to 0.551 V
     - 0.294 V
   * - x2
     - 0.687 V
     - 0.419 V
     - 0.552 to 0.554 V
     - 0.267 V

Every held value lies inside the window. The model's largest x1 and x2 over the whole record are
0.294 V and 0.235 V differential.

The parameters that the block benches measured at ss_cold:

.. list-table::
   :header-rows: 1

   * - a1
     - reference
     - g
     - a2
     - OTA 1 gain
     - OTA 2 gain
     - c1
     - c2
     - summer gain
     - comparator offset
   * - 0.3328
     - 0.9983
     - 8.29e-4
     - 0.3904
     - 1715
     - 1450
     - 6.431
     - 8.277
     - 0.04676
     - -0.771 mV

The settled sinc^3 outputs, in units of full scale, with the tone itself through the same filter
(its gain at 1 kHz is 0.925):

.. list-table::
   :header-rows: 1

   * - newest cycle
     - transistors
     - model
     - tone through the filter
   * - 125
     - 0.61200
     - 0.61163
     - 0.61057
   * - 157
     - 0.26624
     - 0.26617
     - 0.26520
   * - 189
     - -0.23456
     - -0.23499
     - -0.23552
   * - 221
     - -0.59851
     - -0.59961
     - -0.59828
   * - 253
     - -0.61176
     - -0.61133
     - -0.61057
   * - 285
     - -0.26434
     - -0.26471
     - -0.26520

The largest gap between the transistors and the model is 0.110% of full scale. Against the
filtered tone, the transistors are off by 0.143% and the model by 0.133% at most. With the model's
bitstream moved by one cycle either way the gap grows to 1.50 and 1.54%, so the two records are
aligned. At the sampling instants the input pins followed the sources to within 0.006 mV.

Not done
--------

- One tone, one corner, one period. The tt and ff_hot corners, other levels and frequencies, and
  mismatch were not run.
- Six decimated outputs settle in one period of the tone, too few for an SNDR or a distortion
  figure on transistors. The SNDR row still comes from the model alone.
- The transient has no noise, so the comparison covers the loop's arithmetic and not its noise.

Notes
-----

- The common mode of x1 falls by 13 mV at the peaks of the tone, and the low output comes within
  44 mV of the window's floor at 0.294 V differential. The cmfb_swing row (0.373 V at 0.35 V
  differential, ss_cold) is consistent with this.
- The step from the density bench's readings (0.735 mV) is 5% below the smallest step that the
  trim bench gives at ss_cold (0.774 mV). The readings run on bench phases in place of the clock
  generator. The code would be 16 with the trim bench's step as well, and the model takes the step
  of the readings, so the comparison above does not depend on it.
- The integrator 1 block bench took 944 s in this run, because two of its transients stopped short
  and ran again at reltol 9e-4 and 8e-4. The other block benches took 2 minutes together.
