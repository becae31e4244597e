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

The whole modulator takes about 3.5 s of run time a cycle, and the product's search takes 10384
cycles, so the bench overrides the logic's parameters in its wrapper. The product's instance (the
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
  the count and the pins in every cycle, DONE rises on edge 752 and no decision differs from the
  sign of the comparator input.

Both benches run on the same seed through tools/seeded.py, which takes the header and cells from a
nominal run at the corner and switches the kit's libraries to their mismatch sections. The macro
netlist draws the samplers, integrator 1, the trim DAC and the bias in the same order as the trim
bench's deck, so those blocks get the same devices in both benches. The comparator is another draw,
because the trim bench reads it in a deck of its own. Integrator 2, the summer and the clock
generator carry mismatch in the cosim bench only, and the trim bench replaces the clock generator
with ideal phases (an offset shift of about 0.1 mV, 0.34 counts at PEAK 64).

Results
-------

RESULTS

Notes
-----

NOTES
