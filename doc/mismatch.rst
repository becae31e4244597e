Mismatch through the whole modulator
====================================

The density bench (benches/density.py) was run with mismatch on two seeds of the trim bench's draw,
at every corner and at inputs of -0.6, 0 and +0.6 of full scale, by `make mismatch`
(tools/mismatch.py), 18 runs outside CI. Seed 6 has the largest untrimmed offset of the 16 at every
corner and seed 14 the largest comparator offset (about 20 mV), both from the clean-clone CI run of
commit 100a112. Each run is the whole modulator on transistors with the extracted samplers and
integrator 1, and every other block on its schematic.

Each run reads its own trim code first, with the offset readings of the density bench (integrator 1
with bench phases at 27 C and 1.2 V, codes 15, 16, 16, 15), and applies it to the modulator. The
macro netlist instantiates the samplers, integrator 1, the trim DAC and the bias first, in the order
of the readings' deck, so a seed gives these blocks the same devices in both decks (design notes,
"Mismatch draw follows the netlist order"). The comparator and the rest of the loop are drawn after
them, in the modulator's deck only.

signoff draws seeds 1 to N for N samples, so tools/seeded.py runs a single seed: it takes the
corner's header and cells from a nominal `signoff sim` run of the start-up bench, switches the kit's
libraries to their mismatch sections and sets the seed. Run through it, the trim bench on seed 6 at
tt gave the CI run's figures to the printed digit (untrimmed 1.4193 mV, code 17, trimmed 0.2162 mV,
comparator offset 7.3683 mV).

The limits are those of the density rows: a density error of at most 1% of full scale, a model gap
of at most 1% and no decision lost. The settled range of the summer outputs and the common modes of
x1 and x2 are printed as read.

Results
-------

Every run meets the density row's 1% and the model agreement's 1%: the density error is at most
0.144% of full scale and the model gap at most 0.085%. Every run also has between 1 and 9 cycles
in which BIT disagrees with the sign of the comparator input, which the density_decisions row
would count as lost. These are the comparator's own offset, not lost decisions:

- Where the bench printed it (the runs started after it was added), the largest input that BIT
  contradicts is 1.8 to 2.4 mV for seed 6 and 0.29 to 1.05 mV for seed 14 (15 of the 18 runs).
  A latch that fails would contradict inputs of any size, not only those of a few mV.
- The cosim runs of seeds 6 and 8 at tt (doc/testmode_cosim.rst) found one comparator threshold
  that fits all 760 decisions of each run, within 3.3 mV of zero.
- Without mismatch the density runs of CI lose none (row density_decisions).

Seed 14 is the seed with the largest comparator offset as the trim bench reads it (about 20 mV), in
a deck of its own. In the modulator's deck its comparator is another draw, and these runs show an
offset of about 1 mV or less, so the runs do not cover a 20 mV comparator. Seed 14 also settles on code
17 here against 16 in the trim bench at tt and ss_cold. Its untrimmed offset (-0.88 to -0.95 mV) lies
near the boundary between the two codes, and the trim bench adds the input-referred share of its
comparator offset (0.12 mV), which the density bench leaves out.

The three ss_cold runs of seed 6 ran twice. In the first pass their driver was held while other
work ran, they passed its 60-minute limit and their figures were not written, so they ran again;
the minutes below are those of the second pass. The machine carried other simulations during all
of these runs, so the minutes are long against a run alone.

.. include:: mismatch_results.rst
