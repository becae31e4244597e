# Kumsid

Kumsid is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator,
delivered as a hard macro for IHP SG13G2. It digitises on-die supply and thermal-diode voltages for
the power manager of an AI accelerator: 78 dB SNDR in a 1 kHz band at under 18 uW, from one 1.08 to
1.32 V supply over 0 to 85 C, with an offset trim that the production tester sets. Full scale is
+-0.6 V differential around 0.6 V, against references of 0.9 V and 0.3 V. The clock is 256 kHz
(OSR 128).

The whole modulator runs on transistors at every corner, with its core drawn. Both samplers and
integrator 1 (with OTA 1, its common-centroid capacitor array and the trim capacitors) are laid out
in Magic, clean in DRC and LVS, and every bench that contains them simulates their extracted
netlists. Mismatch is simulated in the offset and trim rows (16 fixed seeds at every corner); the
density runs have none. Release 0.3 adds the behavioural model (kumsid/model.py), whose bench takes
every parameter from transistor benches at the corner and gives the SNDR, the trimmed offset over
the seeds, the trim search in SystemVerilog (rtl/kumsid_trim.sv) with its Icarus bench and the
stock OpenROAD flow, and the tester procedure (doc/tester_procedure.rst). It closes with the trim
search run on transistors in test mode, a tone and mismatch through the whole modulator (runs
outside CI), and the datasheet (doc/datasheet.rst).

## Block diagram

```
            +-------------------- summer (1 : 6 : 7.7) ---------------------+
            |                          ^                 ^                  v
 INP/INN -->+--> sampler --> integrator 1 --x1--> integrator 2 --x2--+   comparator --> capture --> BIT
  (1 kOhm)       (bootstrapped)  (OTA 1, Cs1 1 pF,      (OTA 2)      |   (StrongARM,    latch
                                  Ci1 3 pF) <---- g (2.28 fF) -------+    SR latch)       |
                                     ^   ^                                                |
                       reference DAC +   + trim DAC (31-step ladder, +-12 mV) <-- TRIM[4:0] |
                         ^                        ^                                       |
            VREFP/VREFN -+-- rppd divider --------+ (VCMI, VOCM, VCM, trim steps)          |
                                     D, DB <----------------------------------------------+
 CLK --> clockgen (P1, P1A, P2, P2D and test-gated copies)     IBIAS --> bias (both OTAs)
```

The loop filter is a cascade of two delaying integrators with input feed-forward (CIFF). The input
reaches the quantiser directly, so the integrators carry only shaped quantisation error, and the
OTAs run on a few microamps. A small path from x2 into integrator 1 moves the two NTF zeros from DC
to about 700 Hz.

| block | file | MOS devices | layout |
|---|---|---|---|
| sampler (one a side) | circuits/sampler.spice | 7 | layout/sampler.tcl |
| integrator 1 with OTA 1 | circuits/integrator1.spice, circuits/ota1.spice | 31 + 19 | layout/integrator1.tcl |
| integrator 2 with OTA 2 | circuits/integrator2.spice, circuits/ota2.spice | 10 + 19 | |
| summer | circuits/summer.spice | 17 | |
| comparator | circuits/comparator.spice | 43 | |
| trim DAC and reference divider | circuits/trim_dac.spice | 72 | |
| clock generator | circuits/clockgen.spice | 56 | |
| bias | circuits/bias.spice | 9 | |
| top, with the BIT driver | circuits/kumsid.spice | 4 | |

The sampler's boot capacitor charges to VCM (0.6 V from the reference divider) rather than VDD, so
no device sees more than 1.5 V across any two terminals. The trim DAC is a voltage DAC: a ladder of
31 equal rppd units between VCMI and VOCM, a tree of NMOS switches that takes the selected tap to
one 61 fF capacitor a side, so each step is the drop across one resistor. The mismatch
arithmetic gives a step 0.26% sigma against its 0.774 to 0.800 mV window of +-1.6%; the middle step,
which the integrator reads, spread about 0.45% sigma over the 16 seeds (doc/design_notes.rst).

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog in | 0.3 to 0.9 V, common mode 0.6 V, full scale +-0.6 V differential |
| VREFP, VREFN | analog in | 0.9 V and 0.3 V, reference DAC and divider |
| IBIAS | analog in | 1 uA into the pin |
| CLK | in | 256 kHz, 50% duty |
| TEST | in | 1 holds the samplers off and samples an internal 0.6 V node |
| TRIM[4:0] | in | trim code, offset binary (0 is -12 mV, 31 is +12 mV) |
| BIT | out | bitstream, valid from P2 to the next P2 |

The trim search logic (rtl/kumsid_trim.sv, with RST_N, CODE[4:0] and DONE) is synthesised and routed
on its own. Its tie-in to the analog top, where its DAC[4:0] output drives the trim DAC in test
mode, is not drawn yet, so the whole-modulator benches drive TRIM[4:0] directly. The sampler cell keeps
a CK pin, which its devices no longer use since the recharge switch moved to CKB.

Whole-macro transients need chgtol = 1e-17 C in ngspice. At the default of 1e-14 C the comparator's
latches can flip inside one time step, which the circuit does not do.

## Results

The datasheet (doc/datasheet.rst) gives these results with its plots. The SNDR row comes from the
model, with every parameter measured on transistors at the corner by the model bench and the noise
terms as estimates (kT/C, and .noise of both OTAs). Every other row comes from transistors. The
sampler and integrator 1 are their extracted layouts in every bench that contains them, except the
OTA benches, which keep OTA 1 and OTA 2 on the schematic. Every other block is its schematic with
estimated wire loads (signoff's table lists the whole-circuit rows as "met on the schematic").
Mismatch is simulated in CI only in the offset and trim rows (16 fixed seeds). The table is made
from the record of a clean-clone CI run by `make tables`.

<!-- results table: made by tools/results_tables.py -->

Figures from the clean-clone CI run of commit 5515b1c (2026-12-27), signoff run signoff/kumsid.toml, kept in doc/results/ci_figures.csv.

| figure | from | required | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| SNDR in 1 kHz, worst of 10 tones at -3 dBFS (dB) | model | >= 78 | 80.95 | 81.36 | 80.38 |
| NTF zeros (Hz) | model |  | 763 | 731 | 773 |
| noise at the input, kT/C and OTA 1 thermal (mV rms a cycle) | model, estimate |  | 0.205 | 0.186 | 0.238 |
| density error, worst of 5 DC inputs (% of full scale) | extracted core | <= 1 | 0.107 | 0.120 | 0.120 |
| decisions lost, density runs | extracted core | 0 | 0 | 0 | 0 |
| model against transistors, density (% of full scale) | model, core | <= 1 | 0.024 | 0.037 | 0.049 |
| start-up after the supply ramp (clock cycles) | extracted core | <= 32 | 16 | 18 | 18 |
| sampler SFDR, one sampler alone on 1 pF, 0.3 V peak, DAC devices off (dB) | extracted block | >= 80 | 101.7 | 85.6 | 110.6 |
| largest voltage across a sampler device (V) | extracted block | <= 1.6 | 1.460 | 1.490 | 1.424 |
| x1 output high at 0.35 V differential (V) | extracted block | <= 0.75 | 0.724 | 0.723 | 0.720 |
| x1 output low at 0.35 V differential (V) | extracted block | >= 0.35 | 0.374 | 0.373 | 0.370 |
| OTA 1 DC gain (dB) | schematic | >= 60 | 64.4 | 64.7 | 63.3 |
| OTA 1 phase margin, worse phase (degrees) | schematic | >= 60 | 71.9 | 73.2 | 70.5 |
| OTA 1 common-mode phase margin (degrees) | schematic | >= 45 | 84.7 | 84.8 | 84.6 |
| OTA 2 phase margin, worse phase (degrees) | schematic | >= 60 | 78.0 | 79.0 | 76.7 |
| OTA 2 common-mode phase margin (degrees) | schematic | >= 45 | 82.7 | 83.1 | 83.0 |
| comparator resolve time for 10 uV (ns) | schematic | <= 20 | 1.57 | 3.01 | 1.09 |
| comparator gap, P1A falling to P2 rising (ns) | schematic | >= 30 | 52.8 | 74.3 | 43.2 |
| clock non-overlap (ns) | schematic | >= 1 | 2.41 | 3.49 | 1.63 |
| untrimmed offset, worst of 16 seeds (mV) | extracted block | <= 12 | 2.052 | 1.998 | 2.089 |
| trimmed offset, worst of 16 seeds (mV) | block, model | <= 1 | 0.408 | 0.412 | 0.432 |
| trim step, largest of 31, worst seed (mV) | extracted block | <= 0.8 | 0.7918 | 0.7912 | 0.7926 |
| trim step, smallest of 31, worst seed (mV) | extracted block | > 0 | 0.7784 | 0.7722 | 0.7784 |
| trim span from the middle code, smaller end (mV) | extracted block | >= 12 | 12.123 | 12.092 | 12.145 |
| offset shift in test mode (mV) | extracted block | <= 0.1 | 0.004 | 0.030 | 0.050 |
| input leak in test mode (mV) | extracted block | <= 0.1 | 0.009 | 0.000 | 0.000 |
| power at 1.2 V and 27 C (uW) | extracted core | <= 18 | 7.92 |  |  |

Inside the macro one side's held sample falls below 80 dB at ss_cold, from a second harmonic common to both sides, which the differential charge that integrator 1 takes does not carry.

Untrimmed and trimmed offsets (mV, the worst of seven conditions) and the trim code of each mismatch seed:

| seed | untrimmed tt | untrimmed ss_cold | untrimmed ff_hot | trimmed tt | trimmed ss_cold | trimmed ff_hot | code tt | code ss_cold | code ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.329 | 1.309 | 1.354 | 0.167 | 0.136 | 0.177 | 14 | 14 | 14 |
| 2 | 1.064 | 1.044 | 1.084 | 0.180 | 0.199 | 0.180 | 17 | 17 | 17 |
| 3 | 1.584 | 1.568 | 1.614 | 0.376 | 0.362 | 0.405 | 17 | 17 | 17 |
| 4 | 0.948 | 0.968 | 0.947 | 0.326 | 0.327 | 0.336 | 14 | 14 | 14 |
| 5 | 0.293 | 0.280 | 0.300 | 0.169 | 0.174 | 0.158 | 16 | 16 | 16 |
| 6 | 2.052 | 1.998 | 2.089 | 0.068 | 0.071 | 0.086 | 18 | 18 | 18 |
| 7 | 0.445 | 0.417 | 0.488 | 0.087 | 0.054 | 0.150 | 16 | 16 | 16 |
| 8 | 0.853 | 0.848 | 0.855 | 0.408 | 0.412 | 0.420 | 14 | 14 | 14 |
| 9 | 1.263 | 1.304 | 1.263 | 0.136 | 0.174 | 0.119 | 14 | 14 | 14 |
| 10 | 0.958 | 0.996 | 0.949 | 0.385 | 0.355 | 0.432 | 14 | 14 | 14 |
| 11 | 0.166 | 0.202 | 0.146 | 0.275 | 0.226 | 0.311 | 15 | 15 | 15 |
| 12 | 0.669 | 0.655 | 0.687 | 0.276 | 0.254 | 0.277 | 15 | 15 | 15 |
| 13 | 1.340 | 1.316 | 1.377 | 0.175 | 0.179 | 0.220 | 17 | 17 | 17 |
| 14 | 0.602 | 0.629 | 0.610 | 0.355 | 0.380 | 0.352 | 15 | 15 | 15 |
| 15 | 0.590 | 0.577 | 0.585 | 0.222 | 0.227 | 0.199 | 15 | 15 | 15 |
| 16 | 0.388 | 0.421 | 0.368 | 0.202 | 0.159 | 0.238 | 15 | 15 | 15 |
<!-- end of results table -->

The comparator offset of each seed, read in a deck of its own, reaches the modulator input through
x2 and g at 0.13 mV at most (comparator_share_mv in doc/results/ci_figures.csv); the trimmed offset
includes it. Both drawn blocks sign off with SIGNOFF PASS in the same CI run (DRC, LVS, their rows
on the extraction, and the planted Ci1 wiring fault caught by LVS).

Three longer runs outside CI show on transistors what the rows cannot:

- The trim search in test mode (`make testmode`, doc/testmode_cosim.rst). The whole modulator with
  the trim logic in Icarus through d_cosim, with shortened counts, settled on code 17 for seed 6 and
  14 for seed 8 at tt, the codes of the trim bench's full-count search. The same shortened search
  run on the model predicts 17 and 13, so seed 8 misses the comparison as it is defined (one count
  at the last trial's threshold).
- A -3 dBFS tone at 1 kHz at ss_cold (`make tone`, doc/tone.rst). x1 and x2 held inside 0.394 to
  0.698 V, no decision lost, and the sinc^3 decimated bitstream within 0.110% of full scale of the
  model's.
- The density bench with mismatch (`make mismatch`, doc/mismatch.rst), on seeds 6 and 14 at every
  corner and at -0.6, 0 and +0.6 of full scale.

## Run time

The clean-clone CI run of commit 5515b1c (2026-12-27), with ../shared beside the clone so that
signoff compared the locked limits, an empty HOME and nothing else running on the machine, took 91
minutes of wall time and 702 minutes of CPU (user and system, by .ci/run's own counters and by
/usr/bin/time) on 8 cores, and ended on SIGNOFF PASS for kumsid, integrator1 and sampler. The 15
density runs took 15.4 to 23.6 minutes each (296 minutes in all), the 48 trim runs 5.7 to 10.6
minutes (365 in all), and everything else about 41 minutes. The two drawn blocks' configurations
ran beside the modulator's and were done after 3 minutes. That is 1 minute over the 90 minutes that
CI is kept to.

The same work runs slower on some machines. The clean-clone run of commit a2b9fc8 (2026-12-27)
took 144 minutes of wall time and 1102 of CPU on such a machine, the density runs 29 to 44 minutes
and the trim runs 7 to 12, and CI did not finish commit a6b5707 within its 120 minutes. On such a
machine CI passes 120 minutes. That run also ended on SIGNOFF FAIL for kumsid: the model bench at
ss_cold gave no SNDR, as integrator 1's two transients went through at different options lines
after a second stop, which parameters.transients_alike now mends (design notes, Stops traced to NaN
from the OSDI models).

The CI run of commit ef0b60b did not finish within CI's 120 minutes, and that of commit e2f3c45
failed the spec check of kumsid after 5975 s, most likely with its slowest density run past the 40
minutes then allowed (design notes, Density run past its time-out); a density run may now take 75
minutes. Earlier clean-clone runs, each ending on SIGNOFF PASS for the three configurations:

- 5e721c8 (2026-12-25): 92 minutes of wall time and 703 of CPU;
- aeb91d5 (2026-12-25): 87 minutes and 665;
- e2f3c45 (2026-12-26): 95 minutes and 714, the slowest density run 37 minutes;
- 2e06ec5 (2026-12-26): 122 minutes and 919, the same work on a slower machine, the slowest density
  run 53 minutes;
- 3f9faf5 (2026-12-26): 94 minutes and 710, after a stopped segment was first tried again at
  nudged reltol and the held trim offsets were read 12 cycles later on a 50 ns step.

The circuit has 294 MOS devices against the 200 planned, and the tries that brought the density run
to its present time, and those that lost decisions and were reverted, are in doc/design_notes.rst
(Run time of the density run). The 48 trim runs of the 16 mismatch seeds and the 15 density runs
that the locked rows need take nine tenths of the CPU time. Two thirds of a trim run are the six
held transients, which wait for the common mode of integrator 1 to settle; the bench starts tried
to shorten that wait moved the readings and were not kept (design notes, Bench boost of the held
transients).

## Set-up and use

Two commands do all the set-up on a fresh machine. The first draws the layouts, then simulates the
whole modulator on transistors, with the drawn core extracted, at typical for one DC input (VIN as a
fraction of full scale) and prints its density and error. The second runs the tests: pytest on the
measurement code, then `signoff run` on every configuration in `signoff/` (the models
configuration of the modulator and the analog configurations of the two drawn blocks). The two
drawn blocks' runs go beside the modulator's on two cores each, and their output follows its own.

    make density VIN=0.3
    make test

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice and the
IHP SG13G2 PDK under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which CI prints.

`make sim BENCH=ota1 CORNER=ss_cold` runs one bench at one corner while designing. Longer runs stay
outside CI and record their results in doc/:

| target | what it runs | results |
|---|---|---|
| `make layout` | the Magic scripts in layout/, into build/layout | |
| `make pictures` | doc/layout_sampler.png and doc/layout_integrator1.png from the drawn GDS | |
| `make crossings` | each block's shortest bench at the crossings of the ranges | doc/crossings.rst |
| `make noise` | OTA 1 noise by device from .noise, an estimate | doc/design_notes.rst |
| `make flow` | the stock OpenROAD flow on the trim logic, into build/flow | |
| `make testmode` | the trim search on transistors with the logic in Icarus, seeds 6 and 8 at tt, about an hour | doc/testmode_cosim.rst |
| `make tone` | a -3 dBFS 1 kHz tone through the whole modulator at ss_cold against the model, about 50 minutes | doc/tone.rst |
| `make mismatch` | the density bench on seeds 6 and 14 at every corner, 18 runs, 1 to 2 hours on 8 cores | doc/mismatch.rst |
| `make results RUN=... COMMIT=... DATE=...` | the record of a finished `signoff run` | doc/results/ci_figures.csv |
| `make tables` | the results tables of the datasheet and this README, from the record | doc/results/ |
| `make plots` | the datasheet plots, from the record and the model | doc/datasheet_*.png |

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| layout/ | one Magic Tcl script a drawn block, and the GDS step that adds rppd's EXTBlock layer |
| benches/ | ngspice decks and the Python command benches |
| kumsid/ | measurement code (estimators, offset readings, trim code), the model and the trim search |
| rtl/ | the trim search logic in SystemVerilog |
| flow/ | the OpenROAD flow files and script of the trim logic |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| signoff/ | configuration, locked limits and the pending list |
| tools/ | generators of committed data (gm/ID curves, layout pictures, the OTA 1 noise table, the CI record, tables and plots) and the drivers of the runs outside CI |
| doc/ | datasheet, design notes, design review, tester procedure, the records of the runs outside CI, gm/ID curves, plots and layout pictures |
