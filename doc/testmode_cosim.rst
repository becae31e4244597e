Trim search in test mode on transistors
=======================================

With TEST high the samplers are held off and the modulator samples an internal 0.6 V node, so its
input is shorted inside the macro. The trim logic (rtl/kumsid_trim.sv) counts BIT, settles the code
one bit at a time from the MSB and drives the trim DAC through its DAC[4:0] output. The cosim bench
(benches/cosim.py) runs this loop whole: the modulator on transistors, with the extracted layouts of
integrator 1 and the samplers and every other block on its schematic, and the logic in Icarus
through ngspice's d_cosim (simulation="ivlng"). The tester's TRIM inputs are held at 15, every bit
unlike the first trial code, so any code that reaches the pins from the wrong source shows.

Short counts
------------

The whole modulator takes several seconds of run time a cycle (4.8 and 5.0 s in the runs below),
and the product's search takes 10384 cycles, so the bench overrides the logic's parameters in its
wrapper. The product's instance (the
trim flow, benches/trim_rtl.py and the Icarus benches in tests/rtl) keeps the defaults.

.. list-table::
   :header-rows: 1

   * - parameter
     - product
     - cosim bench
   * - START_DISCARD
     - 64
     - 32
   * - TRIAL_DISCARD
     - 16
     - 16
   * - PEAK
     - 1024
     - 64
   * - THRESHOLD, counts of PEAK * PEAK
     - 524632 of 2^20
     - 2049 of 4096
   * - rising edge of DONE after the first edge with TEST high
     - 10384
     - 752

THRESHOLD is derived from PEAK as PEAK * PEAK / 2 + (PEAK * PEAK * 344 + 2^19) / 2^20, half the
weight sum plus half a trim step, rounded. Note that at PEAK 64 one count is 0.29 mV at the input
(0.37 of a step), and the half step rounds from 1.34 counts to 1. A short search therefore does not
always end on the code nearest zero residual, even on the model, so the transistor code is compared
with the same short search run on the model rather than with the product's code.

Comparison with the model
-------------------------

For each mismatch seed the trim bench (benches/trim.py) is run first. From its readings at 27 C and
1.2 V (untrimmed offset, the 32 levels trim_codeN_mv and comparator_offset_mv) the model loop is
built as that bench builds it, and kumsid/search.py runs the short search on it (noise seed 1, no
noise terms). The seed passes when:

- the code at the TRIM pins equals the model's code, or is one off toward a boundary that the
  model's residual (untrimmed offset plus the trim of its code) lies within a quarter step of;
- the replay of the logic's own CLK, RST_N and BIT through kumsid/search.py agrees with CODE, DONE,
  the count and the pins in every cycle, DONE rises on edge 752 and one comparator threshold fits
  every decision.

Both benches run on the same seed through tools/seeded.py, which takes the header and cells from a
nominal run at the corner and switches the kit's libraries to their mismatch sections. The macro
netlist draws the samplers, integrator 1, the trim DAC and the bias in the same order as the trim
bench's deck, so those blocks get the same devices in both benches. The comparator is another draw,
because the trim bench reads it in a deck of its own. Integrator 2, the summer and the clock
generator carry mismatch in the cosim bench only, and the trim bench replaces the clock generator
with bench phases, pulse sources through 500 Ohm (an offset shift of about 0.1 mV, 0.34 counts at PEAK 64).

Results
-------

Both seeds were run once at tt by `make testmode SEEDED_SOURCE=/work/main/build/seeded/source`
(tools/testmode_seeds.py) on commit 91835bc, on transistors with the extracted integrator 1 and
samplers. The nominal source run came from the same circuits and layout scripts. The two cosim runs
ran in parallel on a machine loaded with other work (load about 16 on 8 cores), and the two trim
runs one after the other beside them. The whole target took 63.4 minutes of wall time.

That first report failed both seeds, because it required zero decision errors. The decision counts
and the threshold check below were added afterwards (commits bb05724 and 339831b) and read from the
same runs' logs and waveforms by `python3 tools/testmode_seeds.py --collect --out build/testmode`,
which gives the verdicts in the table.

.. list-table::
   :header-rows: 1

   * - figure
     - seed 6
     - seed 8
   * - untrimmed offset at 27 C and 1.2 V, trim bench
     - -1.3466 mV
     - +1.1959 mV
   * - comparator offset, trim bench's own deck
     - 7.3683 mV
     - 1.9198 mV
   * - code of the product's search on the model, trim bench
     - 17
     - 14
   * - code of the short search on the model
     - 17
     - 13
   * - its residual (untrimmed offset plus its trim)
     - -0.1871 mV
     - -0.7467 mV
   * - distance past the boundary with the next code, in steps
     - -0.261 (to code 18)
     - +0.453 (to code 14)
   * - code at the TRIM pins and on CODE, transistors
     - 17
     - 14
   * - rising edge of DONE (expected 752)
     - 752
     - 752
   * - replay mismatches (pins, outputs, counts)
     - 0, 0, 0
     - 0, 0, 0
   * - decisions unlike the sign of the comparator input
     - 9 of 760
     - 25 of 760
   * - decisions that no single comparator threshold fits
     - 0
     - 0
   * - comparator threshold, between
     - -2.620 and -1.867 mV
     - -3.698 and -3.296 mV
   * - cosim run time
     - 63.3 minutes
     - 61.0 minutes
   * - trim run time
     - 16.0 minutes
     - 11.7 minutes
   * - result
     - pass
     - fail

A negative distance lies inside the code's own half step, and the one-off allowance applies from
-0.25 to +0.25. The full-count codes 17 and 14 are those of the CI trim bench at tt, and both trim
runs repeated that bench's untrimmed and trimmed offsets for the seed.

The counts of the five decisions against the threshold of 2049 (a count below it keeps the bit):

.. list-table::
   :header-rows: 1

   * - trial
     - 1
     - 2
     - 3
     - 4
     - 5
   * - seed 6, transistors
     - 2044
     - 2066
     - 2056
     - 2050
     - 2048
   * - seed 6, model
     - 2045
     - 2066
     - 2056
     - 2049
     - 2048
   * - seed 8, transistors
     - 2054
     - 2031
     - 2041
     - 2048
     - 2049
   * - seed 8, model
     - 2054
     - 2032
     - 2042
     - 2049
     - 2047

Seed 6 passes. The logic, replayed from its own inputs, agrees with CODE, DONE, every count and the
TRIM pins in all 761 cycles, and the transistor counts lie within one count of the model's.

Seed 8 fails the comparison as it is defined. Its first three counts lie within one count of the
model's. The fourth is 2048 on transistors, just below the threshold, and 2049 on the model, on it,
so the transistors keep bit 1 and settle on 14 while the model settles on 13. One count is 0.29 mV
at the input, about the offset shift that the bench phases of the trim bench cause. The
transistor code equals the product's code on the model, but the model's short search ends 0.45 step
past a boundary, outside the quarter-step allowance. The logic and its replay agree in every cycle
here too.

Every decision that differs from the sign of the comparator input lies on the negative side, within
3.3 mV of zero, and one threshold explains all 760 decisions of each run. These are the comparator's
own mismatch offset, which the decision check of the nominal benches reads as errors, and not
decisions lost by the solver. The cosim bench now prints threshold_misses and the threshold window
beside decision_errors. The cosim comparator is another draw than the trim bench's, so its threshold
(near -2.2 and -3.5 mV here) differs from the trim bench's reading. Through x2 and g either offset
reaches the input at under 0.05 mV.

Notes
-----

- The quarter-step allowance, measured from the boundaries of the nearest code, does not fit
  the short counts. At PEAK 64 one count is 0.29 mV, 0.37 of a step, and the model's own short
  search lands 0.45 step past a boundary for seed 8. A comparison on the decision counts (each
  within one count of the model's until the trial codes part) or an allowance of one count at the
  threshold would test what the short search can resolve.
- Seeded cosim runs read the comparator's mismatch offset as decision errors. The check that one
  threshold fits every decision (threshold_misses) is the one that finds lost decisions with
  mismatch on.
- The cosim run is one transient, because each restart would start Icarus from time zero. It took
  61 and 63 minutes for 761 cycles (about 4.9 s a cycle) with the machine fully loaded, and a stop
  with "timestep too small" would repeat the whole run with the next options. Neither run stopped.
- The product's search (PEAK 1024, 10384 cycles) was not run on transistors. It would take about
  14 hours a seed at this speed.
