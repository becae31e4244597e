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
| comparator | circuits/comparator.spice | COMPARATOR_COUNT | |
| trim DAC and reference divider | circuits/trim_dac.spice | 76 | |
| clock generator | circuits/clockgen.spice | CLOCKGEN_COUNT | |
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

Every figure below is from the schematic (no layout is drawn yet), no mismatch unless a row says so,
and was printed by the clean-clone CI run of this release (`.ci/run` at commit c65e9a4, 2026-12-23,
verdict SIGNOFF OPEN), which runs every row at every corner it names. CI leaves the full table in
build/signoff/kumsid/spec/table.md.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| density error, whole modulator, worst of 5 inputs | at most 1% of full scale | 0.13% | 0.13% | 0.14% | density |
| sampler SFDR | at least 80 dB | 99.7 dB | 102.2 dB | 95.2 dB | sampler |
| OTA 1 DC gain | at least 60 dB | 64.4 dB | 64.6 dB | 63.3 dB | ota1 |
| OTA 1 phase margin, worse phase | at least 60 degrees | 71.9 | 73.2 | 70.5 | ota1 |
| OTA 1 common-mode phase margin | at least 45 degrees | 85.6 | 85.9 | 85.5 | ota1 |
| OTA 2 phase margin, worse phase | at least 60 degrees | 78.0 | 79.0 | 76.7 | ota2 |
| OTA 2 common-mode phase margin | at least 45 degrees | 82.7 | 83.1 | 82.9 | ota2 |
| start-up to 0.55 V +-20 mV | at most 32 cycles | 15 | 4 | 18 | startup |
| power, supply, references and IBIAS pin | at most 18 uW (12 uW stretch) | 7.54 uW | | | power |
| untrimmed offset, integrator 1, worst of 16 seeds and 5 conditions | at most 12 mV | 0.82 mV (12 seeds ran) | 1.33 mV | 1.27 mV (7 seeds ran) | trim |
| trim step, largest of the 31 between adjacent codes | at most 0.8 mV | 0.794 mV | 0.792 mV | 0.799 mV | trim_steps |
| trim step, smallest | at least 0 | 0.790 mV | 0.784 mV | 0.795 mV | trim_steps |
| trim span from the middle, smaller end | at least 12 mV | 12.26 mV | 12.20 mV | 12.34 mV | trim_steps |
| comparator, 10 uV to decision | at most 20 ns | 1.27 ns | 2.31 ns | 0.89 ns | comparator |
| clock gap, P1A falling to P2 rising | at least 30 ns | 53.2 ns | 73.5 ns | 43.2 ns | clockgen |
| clock non-overlap | at least 1 ns | 2.45 ns | 3.73 ns | 1.86 ns | clockgen |
| input leak into the test-mode offset | at most 0.1 mV | 0.0043 mV | 0.0003 mV | 0.0028 mV | testmode |
| test-mode against normal-mode offset | at most 0.1 mV | 0.0004 mV | 0.0006 mV | 0.0269 mV | testmode |

The density error is 0.01 to 0.14% of full scale over the five inputs and three corners, with the
trim code that the bench picks from integrator 1's offset at 27 C and 1.2 V (code 15 at each corner).
function_tt is met. An earlier CI run the same day missed the density row at ss_cold (1.36% and
1.69% at -0.3 and -0.6); the cause was the solver flipping the comparator's latches inside single
time steps, and the whole-circuit decks now run with chgtol = 1e-17 C (doc/design_notes.rst).

The offset readings of 4 of the 16 mismatch seeds at tt and 9 at ff_hot stopped in or just after
their DC operating point, so the untrimmed offset row stands on the pending list with the worst
value of the seeds that ran. The SNDR row, the model agreement, the trimmed offset and the trim
logic wait for the model and the logic of release 0.3, and stand on the pending list with the drawn
core.

That CI run took 87 minutes on 8 cores (5260 s in the specification rows), most of it in the 15
density runs (21 to 28 minutes each, eight at a time) and the 48 trim runs.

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
