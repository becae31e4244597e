# Kumsid

Kumsid is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator,
delivered as a hard macro for IHP SG13G2. It digitises on-die supply and thermal-diode voltages for
the power manager of an AI accelerator: 78 dB SNDR in a 1 kHz band at under 18 uW, from one 1.08 to
1.32 V supply over 0 to 85 C, with an offset trim that the production tester sets. Full scale is
+-0.6 V differential around 0.6 V, against references of 0.9 V and 0.3 V. The clock is 256 kHz
(OSR 128).

This is release 0.2: the whole modulator on transistors at every corner and over the fixed-seed
mismatch set, with its core drawn. Both samplers and integrator 1 (with OTA 1 and its
common-centroid capacitor array) are laid out in Magic, clean in DRC and LVS, and every bench that
contains them simulates their extracted netlists.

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
| integrator 1 with OTA 1 | circuits/integrator1.spice, circuits/ota1.spice | 27 + 17 | layout/integrator1.tcl |
| integrator 2 with OTA 2 | circuits/integrator2.spice, circuits/ota2.spice | 9 + 17 | |
| summer | circuits/summer.spice | 17 | |
| comparator | circuits/comparator.spice | 43 | |
| trim DAC and reference divider | circuits/trim_dac.spice | 76 | |
| clock generator | circuits/clockgen.spice | 56 | |
| bias | circuits/bias.spice | 9 | |
| top, with the BIT driver | circuits/kumsid.spice | 4 | |

The sampler's boot capacitor charges to VCM (0.6 V from the reference divider) rather than VDD, so
no device sees more than 1.5 V across any two terminals. The trim DAC is a voltage DAC: a ladder of
31 equal rppd units between VCMI and VOCM, a tree of NMOS switches that takes the selected tap to
one 61 fF capacitor a side, so each step is the drop across one resistor and holds its 0.774 to
0.800 mV window at 3 sigma of mismatch (doc/design_notes.rst).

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

The trim search logic (RST_N, CODE[4:0], DONE) is not built in this release. The sampler cell keeps
a CK pin, which its devices no longer use since the recharge switch moved to CKB.

## Results

No figure here comes from a model. The sampler and integrator 1 are their extracted layouts in
every bench that contains them, except the OTA benches, which keep OTA 1 and OTA 2 on the schematic.
Every other block is its schematic with estimated wire loads. No mismatch was simulated unless a
row says so. The figures come from the clean-clone CI run of commit ad89856 (2026-12-23), which had
not finished every row when this was written, and from the runs that each row names.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| density error, worst of 5 inputs | at most 1% of full scale | 0.16% | 1.37% at -0.3 (see below), 0.14% at the other four | 0.14% | CI of ad89856 |
| decisions lost to the solver, density runs | 0 | 0 at each input | 1 at -0.3, 0 at the other four | 1 at -0.3, 0 at the other four | CI of ad89856 |
| settled integrator outputs, density runs | within 0.35 to 0.75 V | 0.378 to 0.711 V | 0.404 to 0.697 V | 0.404 to 0.671 V at 0.6 | CI of ad89856; ff_hot from `signoff sim` at 0.6 on bd0f6ef |
| sampler SFDR | at least 80 dB | 101.7 dB | 85.6 dB | 110.6 dB | CI of ad89856 |
| largest voltage across two terminals of a sampler device | at most 1.6 V | 1.460 V | 1.490 V | 1.424 V | CI of ad89856 |
| OTA 1 DC gain | at least 60 dB | 64.4 dB | 64.7 dB | 63.3 dB | CI of ad89856 |
| OTA 1 phase margin, worse phase | at least 60 degrees | 71.9 | 73.2 | 70.5 | CI of ad89856 |
| OTA 1 common-mode phase margin | at least 45 degrees | 84.7 | 84.7 | 84.6 | CI of ad89856 |
| OTA 2 phase margin, worse phase | at least 60 degrees | 78.0 | 79.0 | 76.7 | CI of ad89856 |
| OTA 2 common-mode phase margin | at least 45 degrees | 82.7 | 83.1 | 82.9 | CI of ad89856 |
| untrimmed offset, worst of 16 seeds and 5 conditions | at most 12 mV | | | 1.61 mV | `signoff sim ... trim --corner ff_hot --samples 16` |
| trim step, largest of the 31 | at most 0.8 mV | | | 0.797 mV | the same run |
| trim step, smallest | at least 0 | | | 0.781 mV | the same run |
| trim span from the middle, smaller end | at least 12 mV | | | 12.16 mV | the same run |
| integrator 1 a1 error, extracted | at most 0.5% | 0.160% | 0.151% | 0.191% | `signoff run signoff/integrator1.toml` |

The untrimmed offsets over 16 seeds at ff_hot run from 0.05 to 1.61 mV. With no mismatch the trim
bench gives 0.12, 0.14 and 0.14 mV at tt, ss_cold and ff_hot, steps of 0.789 to 0.800 mV and spans
of 12.10 to 12.22 mV (`signoff sim`, samples 0). Both drawn blocks sign off with SIGNOFF PASS (DRC,
LVS, their rows on the extraction, and the planted Ci1 wiring fault caught by LVS).

The density run at ss_cold and -0.3 lost one decision in that CI run and read an error of 1.37% of
full scale. The comparator decided -50.6 mV in the last cycle of a segment, and BIT read the other
way in the next one, so the latch flipped at the restart. The whole-circuit benches now check each
segment's decisions, the last one before its restart included, and run a segment that loses one
again at the tight step control (doc/design_notes.rst). The check finds that segment in the CI
run's saved waveforms, but a run of that case with the rerun had not finished when this was
written. The one lost decision at ff_hot and -0.3 (an error of 0.11% of full scale) is flagged by
the same check in its segment.

A density run takes 17 to 25 minutes on one thread (CI of ad89856, eight runs at a time), against
the 10 minutes aimed at, although 2.2 times faster than release 0.1's scheme on the same circuit.
The circuit has 289 MOS devices against the 200 planned. The CI run's wall time is not recorded
yet; from the run times of its parts it takes about 75 minutes on 8 cores, over the 45 minutes
aimed at and inside CI's 120.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first draws the layouts, then simulates the
whole modulator on transistors, with the drawn core extracted, at typical for one DC input (VIN as a
fraction of full scale) and prints its density and error. The second runs the tests: pytest on the
measurement code, then `signoff run` on every configuration in `signoff/` (the models
configuration of the modulator and the analog configurations of the two drawn blocks).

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

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| layout/ | one Magic Tcl script a drawn block, and the GDS step that adds rppd's EXTBlock layer |
| benches/ | ngspice decks and the Python command benches |
| kumsid/ | measurement code (estimators, offset readings, trim code) |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| signoff/ | configuration, locked limits and the pending list |
| tools/ | generators of committed data (gm/ID curves, layout pictures, the OTA 1 noise table) |
| doc/ | design notes, design review, crossings, gm/ID curves, layout pictures |
