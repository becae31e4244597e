Kumsid datasheet
================

Kumsid is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator,
delivered as a hard macro for IHP SG13G2. It converts a differential input of +-0.6 V around 0.6 V
into a bitstream at 256 kHz, for a 1 kHz band (OSR 128), from one supply of 1.08 to 1.32 V. Its
input-referred offset is trimmed by a 5-bit code that the production tester finds with the macro's
own trim search and then programs into the TRIM pins. A decimation filter is not part of the
macro.

The loop filter is a cascade of two delaying integrators with input feed-forward (CIFF). The input
reaches the comparator directly, so the integrators carry only shaped quantisation error. A small
path (g) from the second integrator into the first moves both zeros of the noise transfer function
from DC to about 750 Hz.

::

               +------------------- summer (1 : 6 : 7.7) -------------------+
               |                        ^                   ^               v
  INP, INN ----+--> sampler ---> integrator 1 ---x1---> integrator 2 --x2  comparator --> capture --> BIT
                  (bootstrapped)  (OTA 1, Cs1 1 pF,      (OTA 2)     |   (StrongARM,     flip-flop
                                   Ci1 3 pF) <------ g --------------+    SR latch)        |
                                    ^      ^                                               |
                     reference DAC -+      +- trim DAC (+-12 mV, 32 levels) <-- TRIM[4:0]  |
                        ^    ^                     ^                                       |
                        |    +---------------------|------------ D, DB --------------------+
  VREFP, VREFN ---------+---- reference divider ---+ (common modes, trim ladder)

  CLK --> clock generator (P1, P1A, P2, P2D)        IBIAS --> bias (both OTAs)

Pins
----

=============  =========  ===================================================================
pin            direction  function
=============  =========  ===================================================================
VDD, VSS       supply     one supply for the analog blocks and the logic
INP, INN       analog in  differential input, 0.3 to 0.9 V each, common mode 0.6 V
VREFP, VREFN   analog in  references for the DAC and the trim divider, 0.9 V and 0.3 V
IBIAS          analog in  bias current into the pin
CLK            in         clock, VDD logic levels
TEST           in         1 holds the samplers off and samples an internal 0.6 V node
TRIM[4:0]      in         trim code, offset binary (0 trims by -12 mV, 31 by +12 mV)
BIT            out        bitstream, 1 for a positive decision
=============  =========  ===================================================================

The trim search logic (RST_N in, CODE[4:0] and DONE out) is synthesised and routed as a block of its
own. Its tie-in to the analog top, where it drives the trim DAC while TEST is high, is not drawn
yet, so the pins above are those of the analog macro alone. TRIM[4:0] must always be driven, because
the macro has no default code.

Operating conditions
--------------------

The macro is specified, and was simulated, with the sources below.

=======================  ==================================================================
item                     condition
=======================  ==================================================================
supply                   1.08 to 1.32 V
junction temperature     0 to 85 C
references               0.9 V and 0.3 V, each through 1 kOhm, no external decoupling
input source             1 kOhm a side, with 1 pF to ground at each pin
full scale               +-0.6 V differential (0 dBFS is a sine of 0.6 V peak)
bias current             1 uA into IBIAS, from a source with 10 MOhm in parallel
clock                    256 kHz, 50% duty, 2 ns edges through 500 Ohm
BIT load                 20 fF
=======================  ==================================================================

Whole-macro transients need chgtol = 1e-17 C in ngspice. At the default of 1e-14 C the comparator's
latches can flip inside one time step, which the circuit does not do.

The reference pins carry the current of the trim divider. Through 1 kOhm this gives a gain error of
about 0.17%, which the model takes from the transistor benches (its reference parameter).

Timing of BIT
-------------

The comparator fires when CLK falls. The decision is held by an SR latch and taken into a capture
flip-flop on the rising edge of the internal phase P2, which follows the falling edge of CLK by the
comparator gap. BIT and the reference DAC both follow the capture flip-flop, so BIT changes once a
cycle, shortly after P2 rises, and holds until the next P2.

=====================================  ================================================================
instant                                event
=====================================  ================================================================
CLK rises                              P1 starts, the input and the summer are sampled
CLK falls                              the summer opens and the comparator fires
about 43 to 74 ns after CLK falls       P2 rises, the capture flip-flop and BIT take the new decision
next CLK rises                         BIT is sampled here (the trim logic samples on this edge)
next CLK rises + a quarter period      the whole-modulator benches read BIT here
=====================================  ================================================================

The comparator gap (P1A falling to P2 rising) is the clock generator bench's figure over the three
corners. The delay of the capture flip-flop and the BIT driver was not simulated on its own. In the
density runs every BIT read a quarter period after the rising edge of CLK agreed with the sign of
the comparator input (no decision lost at any corner or input).

Offset trim on the tester
-------------------------

The tester runs the trim search once a part, at 27 C and 1.2 V, reads the code and programs it into
TRIM[4:0]. The sequence, its timing and the failure cases are given in the tester procedure
(doc/tester_procedure.rst).

Results
-------

Every figure below comes from one clean-clone CI run, named above each table, that is
`signoff run signoff/kumsid.toml` in a fresh clone, kept in doc/results/ci_figures.csv by
tools/ci_results.py. The plots are drawn from that record by `make plots` (tools/datasheet_plots.py),
which reruns the model with the parameters recorded at each corner. The column "from" tells how each
figure was made:

- model: the behavioural model (kumsid/model.py), with every parameter measured by transistor
  benches at the same corner. Its noise terms (kT/C, and the thermal and 1/f noise of both OTAs) are
  an estimate from .noise, because ngspice has no periodic noise analysis.
- extracted core: the whole modulator on transistors, with both samplers and integrator 1 (with
  OTA 1 and its capacitor array) as their extracted layouts and every other block as its schematic
  with estimated wire loads.
- extracted block: a bench of a drawn block (the sampler, or integrator 1 with both samplers),
  extracted, with any other block that it needs on its schematic.
- block, model: offsets read on the extracted block and carried through the trim search by the
  model.
- schematic: the block's schematic with estimated wire loads.

Mismatch is simulated only in the offset and trim rows (16 fixed seeds). The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, 0 C, slow resistors and capacitors) and ff_hot (1.32 V, 85 C, fast
resistors and capacitors). Where a row covers several inputs or seeds, the worst is given.

The tables come from the clean-clone CI run of commit 5515b1c (2026-12-27).

.. include:: results/results_table.rst

The offset, trim and test-mode rows read the drift of integrator 1 with both samplers (extracted) and
the trim DAC and bias (schematics). The offset rows take each seed at seven conditions (27 C at
1.08, 1.2 and 1.32 V, 0 C and 85 C at 1.2 V, 0 C at 1.08 V and 85 C at 1.32 V). The trim code is found at 27 C and 1.2 V by the trim search run on the model, which
carries the seed's measured offset, its trim levels and the input-referred share of its comparator
offset, and that code is then held at the other six conditions. Each of those six is read in a transient
of its own from the supply ramp, 38 cycles after the clock starts, when the common mode of integrator
1 has settled: in 51 held transients of 13 seeds at ss_cold that reading lay at most 0.043 mV from
one 12 cycles later.

Spectrum and SNDR of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: datasheet_spectrum.png

The spectrum is the model's at ff_hot, the corner with the lowest SNDR, for the tone that the model
bench found worst there, with the NTF drawn for a white quantisation error of variance 1/3. The
plot is recomputed by `make plots` from the parameters as the model bench printed them (six
significant digits). The bench itself ran with the unrounded values, and the single-bit loop turns
that small difference into another noise draw, so its title gives both SNDR figures. One tone
spreads by about 1 dB from draw to draw.

.. image:: datasheet_sndr_level.png

SNDR against input level, from the model with the parameters of each corner, for a 332 Hz tone over
2^16 cycles with one noise draw a level. The SNDR peaks near -3 dBFS and falls steeply above
-2 dBFS, where the loop begins to overload.

Density against a DC input
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: datasheet_density.png

The density error of the whole modulator on transistors (extracted core, trim code applied, no
mismatch), 256 cycles after 32, with the model at the same corner and inputs beside it.

Offset over the mismatch seeds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: datasheet_offsets.png

Each value is the worst of the seven conditions for that seed, in mV. The code is the one the trim
search settles on at 27 C and 1.2 V.

.. include:: results/offsets_table.rst

Power
-----

Power is simulated on the whole modulator (extracted core) at tt, 1.2 V and 27 C, clocked at
256 kHz with zero input, over 64 cycles after 16 of start-up. It counts the supply, both references
and the IBIAS source. The charge of the CLK, TEST and TRIM inputs is left to the logic that drives
them.

.. include:: results/power_table.rst

Area
----

Only the core is drawn so far. The areas are those that `signoff run` reports for the drawn cells in
the clean-clone CI run of commit 5515b1c (both with SIGNOFF PASS in DRC and LVS).

==================================================  ===========
block                                               um2
==================================================  ===========
sampler, one a side                                 264.69
integrator 1 with OTA 1 and its capacitor array     44709
==================================================  ===========

.. image:: layout_sampler.png

.. image:: layout_integrator1.png

The pictures are made from the drawn GDS by `make pictures`.

Mismatch through the whole modulator
------------------------------------

The density bench was run with mismatch on seed 6 (the largest untrimmed offset) and seed 14 (the
largest comparator offset as the trim bench reads it) at every corner and at -0.6, 0 and +0.6 of
full scale, each run applying its own trim code (`make mismatch`, extracted core). The density error
was at most 0.144% of full scale and the model gap at most 0.085%. BIT disagreed with the sign of
the comparator input in 1 to 9 of 288 cycles a run, at inputs of 2.4 mV at most, which is the
offset of the mismatched comparator and not a lost decision. The record is in doc/mismatch.rst.

A tone through the whole modulator
----------------------------------

A -3 dBFS tone at 1 kHz was run once through the whole modulator on transistors at ss_cold (extracted
core, no mismatch, `make tone`, commit 593676d), one period after 32 cycles of start-up. The held
outputs of x1 and x2 stayed between 0.394 and 0.698 V, inside the 0.35 to 0.75 V window of the
OTA outputs, with their common modes between 0.538 and 0.554 V, and no decision was lost. Decimated by a
sinc^3 filter of 32, the bitstream lay within 0.110% of full scale of the model's on the same input
(model parameters from the transistor block benches at ss_cold). The record is in doc/tone.rst.

Trim search on transistors
--------------------------

The trim search was run in test mode on the whole modulator on transistors (extracted core), with
rtl/kumsid_trim.sv in Icarus through ngspice's d_cosim driving the trim DAC, for mismatch seeds 6
and 8 at tt (`make testmode`). The counts were shortened through the logic's parameters (PEAK 64 in
place of 1024), so a search takes 752 cycles in place of 10384. The logic settled on codes 17 and
14, the codes that the trim bench's full-count search gives for those seeds. The same short search
run on the model gives 17 and 13. For seed 8 the fourth trial's count was 2048 on transistors and
2049 on the model against a threshold of 2049, one count being 0.29 mV at PEAK 64, so seed 8 misses
the comparison as defined. The record is in doc/testmode_cosim.rst.
