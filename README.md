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
stock OpenROAD flow, and the tester procedure (doc/tester_procedure.rst). The trim search on
transistors, the mismatch runs of the whole modulator and the datasheet are still open
(signoff/pending).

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

## Results

The SNDR row comes from the model, with every parameter measured on transistors at the corner by
the model bench and the noise terms as estimates (kT/C, and .noise of both OTAs). Every other row
comes from transistors. The sampler and integrator 1 are their extracted layouts in every bench
that contains them, except the OTA benches, which keep OTA 1 and OTA 2 on the schematic. Every
other block is its schematic with estimated wire loads (signoff's table lists the whole-circuit
rows as "met on the schematic"). Mismatch is simulated only in the offset and trim rows (16 fixed
seeds). Every figure below comes from the clean-clone CI run of commit 100a112 (2026-12-24).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SNDR, model, worst of 10 tones at -3 dBFS | at least 78 dB | 80.54 dB | 81.71 dB | 80.22 dB |
| density error, worst of 5 inputs | at most 1% of full scale | 0.107% | 0.120% | 0.132% |
| decisions lost to the solver, density runs | 0 | 0 | 0 | 0 |
| model against transistors, density runs, worst of 5 inputs | at most 1% of full scale | 0.037% | 0.037% | 0.049% |
| sampler SFDR, extracted | at least 80 dB | 101.7 dB | 85.6 dB | 110.6 dB |
| largest voltage across two terminals of a sampler device, extracted | at most 1.6 V | 1.460 V | 1.490 V | 1.424 V |
| OTA 1 DC gain | at least 60 dB | 64.4 dB | 64.7 dB | 63.3 dB |
| OTA 1 phase margin, worse phase | at least 60 degrees | 71.9 | 73.2 | 70.5 |
| OTA 1 common-mode phase margin | at least 45 degrees | 84.7 | 84.8 | 84.6 |
| OTA 2 phase margin, worse phase | at least 60 degrees | 78.0 | 79.0 | 76.7 |
| OTA 2 common-mode phase margin | at least 45 degrees | 82.7 | 83.1 | 83.0 |
| x1 high output at 0.35 V differential, extracted | at most 0.75 V | 0.724 V | 0.723 V | 0.720 V |
| x1 low output at 0.35 V differential, extracted | at least 0.35 V | 0.374 V | 0.373 V | 0.370 V |
| comparator resolve time | at most 20 ns | 1.57 ns | 3.01 ns | 1.09 ns |
| clock gap for the comparator | at least 30 ns | 52.8 ns | 74.3 ns | 43.2 ns |
| clock non-overlap | at least 1 ns | 2.41 ns | 3.49 ns | 1.63 ns |
| start-up | at most 32 cycles | 16 | 18 | 18 |
| power, 1.2 V and 27 C | at most 18 uW | 7.93 uW |  |  |
| untrimmed offset, worst of 16 seeds and 7 conditions | at most 12 mV | 1.419 mV | 1.384 mV | 1.465 mV |
| trimmed offset, worst of 16 seeds and 7 conditions | at most 1 mV | 0.495 mV | 0.759 mV | 0.381 mV |
| trim step, largest of the 31, worst of 16 seeds | at most 0.8 mV | 0.7912 mV | 0.7901 mV | 0.7922 mV |
| trim step, smallest, worst of 16 seeds | at least 0 | 0.7737 mV | 0.7743 mV | 0.7785 mV |
| trim span from the middle, smaller end, worst of 16 seeds | at least 12 mV | 12.128 mV | 12.100 mV | 12.150 mV |
| test-mode shift of the offset | at most 0.1 mV | 0.008 mV | 0.025 mV | 0.037 mV |
| test-mode leak from the driven inputs | at most 0.1 mV | 0.000 mV | 0.000 mV | 0.000 mV |
| integrator 1 a1 error, extracted | at most 0.5% | 0.196% | 0.177% | 0.231% |
| trim logic bench failures (Icarus) | 0 | 0 |  |  |
| trim logic outputs unknown after reset (Icarus) | 0 | 0 |  |  |
| trim logic routing and antenna violations (OpenROAD) | 0 | 0 |  |  |
| trim logic setup slack, 5% derate, worse of slow and fast | at least 0 | 389.7 ns |  |  |
| trim logic hold slack, 5% derate, worse of slow and fast | at least 0 | 0.187 ns |  |  |

The SNDR record is 2^16 clock cycles after 1024 of settling, ten tones from 66 to 973 Hz with
332 Hz among them, one noise draw for each (seed k + 1 for the k-th tone). The model bench read
g = 8.96e-4, 8.29e-4 and 9.19e-4 (NTF zeros at 762, 733 and 772 Hz), a2 = 0.390, OTA gains of
1657 and 1375 V/V at tt, and noise1 = 0.205, 0.186 and 0.238 mV rms a cycle at tt, ss_cold and
ff_hot (kT/C and OTA 1 thermal, an estimate from .noise).

The untrimmed offset of each mismatch seed, the worst of its seven conditions (27 C at 1.08, 1.2
and 1.32 V, 0 C and 85 C at 1.2 V, 0 C at 1.08 V and 85 C at 1.32 V), in mV, from the same run:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.237 | 0.687 | 0.248 | 1.060 | 0.223 | 1.419 | 0.102 | 1.241 | 0.292 | 0.536 | 0.736 | 0.766 | 0.717 | 0.966 | 1.166 | 0.475 |
| ss_cold | 1.152 | 0.664 | 0.284 | 1.011 | 0.282 | 1.384 | 0.283 | 1.343 | 0.272 | 0.633 | 0.704 | 1.159 | 0.854 | 0.946 | 1.231 | 0.555 |
| ff_hot | 1.302 | 0.717 | 0.247 | 1.093 | 0.204 | 1.465 | 0.141 | 1.246 | 0.324 | 0.535 | 0.761 | 0.747 | 0.726 | 0.994 | 1.170 | 0.484 |

The code that the trim search (kumsid/search.py, the search of rtl/kumsid_trim.sv) settles on at
27 C and 1.2 V, on model bitstreams that carry the seed's integrator 1 offset, its trim levels and
the input-referred share of its comparator offset:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 17 | 16 | 15 | 17 | 15 | 17 | 15 | 14 | 16 | 15 | 16 | 15 | 15 | 16 | 14 | 15 |
| ss_cold | 17 | 16 | 15 | 17 | 15 | 17 | 15 | 14 | 16 | 15 | 16 | 15 | 15 | 16 | 14 | 15 |
| ff_hot | 17 | 16 | 15 | 17 | 15 | 17 | 16 | 14 | 16 | 15 | 16 | 15 | 15 | 17 | 14 | 15 |

The trimmed offset, the worst of the seven conditions with that code held, in mV:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.083 | 0.320 | 0.187 | 0.169 | 0.351 | 0.216 | 0.495 | 0.093 | 0.224 | 0.139 | 0.321 | 0.374 | 0.349 | 0.464 | 0.136 | 0.075 |
| ss_cold | 0.292 | 0.305 | 0.148 | 0.449 | 0.308 | 0.182 | 0.425 | 0.192 | 0.394 | 0.247 | 0.279 | 0.759 | 0.479 | 0.465 | 0.105 | 0.120 |
| ff_hot | 0.145 | 0.331 | 0.198 | 0.144 | 0.380 | 0.245 | 0.381 | 0.086 | 0.187 | 0.120 | 0.331 | 0.339 | 0.332 | 0.369 | 0.162 | 0.090 |

The comparator offset of each seed at its own input, in mV. Through x2 and g it reaches the modulator
input at 0.13 mV at most (comparator_share_mv), which the trimmed offset includes:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -0.711 | -1.336 | 8.125 | -0.892 | -7.561 | 7.368 | -3.014 | 1.920 | 6.569 | -3.664 | 7.019 | -3.061 | 0.982 | 21.598 | 0.790 | -13.177 |
| ss_cold | -4.368 | -1.018 | 9.741 | -3.796 | -4.634 | 9.267 | 0.528 | -0.423 | 4.356 | -3.528 | 10.263 | -6.056 | -1.856 | 19.541 | 2.213 | -11.631 |
| ff_hot | -1.553 | 0.656 | 6.801 | -2.103 | -8.162 | 8.796 | -7.510 | 1.331 | 5.053 | -5.471 | 8.279 | -4.629 | -1.966 | 20.946 | -0.852 | -15.034 |

Both drawn blocks sign off with SIGNOFF PASS in the same CI run (DRC, LVS, their rows on the
extraction, and the planted Ci1 wiring fault caught by LVS).

## Run time

The clean-clone CI run of commit 100a112, with an empty HOME, took 104 minutes of wall time and
774 minutes of CPU on 8 cores. That is inside CI's 120 minutes but over the 90 minutes that CI is
kept to, and a machine with fewer cores would take it past 120. The 48 trim runs (two more
windows in each held condition, the combined extremes and a comparator reading a seed) and the 15
density runs of 20 to 27 minutes each take most of it. The clean-clone CI run of commit af1dbe4
took 73 minutes (569 minutes of CPU). The tries that brought the density run to its present
time, and those that lost decisions and were reverted, are in doc/design_notes.rst (Run time of
the density run); the circuit has 294 MOS devices against the 200 planned.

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
| `make flow` | the stock OpenROAD flow on the trim logic, into build/flow | |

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
| tools/ | generators of committed data (gm/ID curves, layout pictures, the OTA 1 noise table) |
| doc/ | design notes, design review, crossings, gm/ID curves, layout pictures |
