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

No figure here comes from the model alone; the model row compares it with the transistors. The sampler and integrator 1 are their extracted layouts in
every bench that contains them, except the OTA benches, which keep OTA 1 and OTA 2 on the schematic.
Every other block is its schematic with estimated wire loads (signoff's table lists the
whole-circuit rows as "met on the schematic"). No mismatch was simulated unless a row says so. Every
figure below comes from the clean-clone CI run of commit 1c67c60 (2026-12-24), unless its row
names another run. The clean-clone CI run of commit af1dbe4 gave the same worst figure (its report.json)
for every row that both runs judged; the rows marked af1dbe4 are new in it. The model row compares the model's
density, with the offset, trim step and reference that each density run reads, against that
run's transistors.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| density error, worst of 5 inputs | at most 1% of full scale | 0.120% | 0.132% | 0.132% |
| decisions lost to the solver, density runs | 0 | 0 at each input | 0 at each input | 0 at each input |
| settled integrator outputs, density runs, all inputs | within 0.35 to 0.75 V | 0.371 to 0.728 V | 0.411 to 0.706 V | 0.359 to 0.718 V |
| sampler SFDR | at least 80 dB | 101.7 dB | 85.6 dB | 110.6 dB |
| largest voltage across two terminals of a sampler device | at most 1.6 V | 1.460 V | 1.490 V | 1.424 V |
| OTA 1 DC gain | at least 60 dB | 64.4 dB | 64.7 dB | 63.3 dB |
| OTA 1 phase margin, worse phase | at least 60 degrees | 71.9 | 73.2 | 70.5 |
| OTA 1 common-mode phase margin | at least 45 degrees | 84.7 | 84.7 | 84.6 |
| OTA 2 phase margin, worse phase | at least 60 degrees | 78.0 | 79.0 | 76.7 |
| OTA 2 common-mode phase margin | at least 45 degrees | 82.7 | 83.1 | 82.9 |
| comparator resolve time | at most 20 ns | 1.57 ns | 3.01 ns | 1.09 ns |
| clock gap for the comparator | at least 30 ns | 52.8 ns | 74.3 ns | 43.2 ns |
| clock non-overlap | at least 1 ns | 2.41 ns | 3.49 ns | 1.63 ns |
| start-up | at most 32 cycles | 16 | 16 | 18 |
| power, 1.2 V and 27 C | at most 18 uW | 7.77 uW | | |
| untrimmed offset, worst of 16 seeds and 5 conditions | at most 12 mV | 1.54 mV | 1.56 mV | 1.61 mV |
| trim step, largest of the 31, worst of 16 seeds | at most 0.8 mV | 0.7927 mV | 0.7939 mV | 0.7925 mV |
| trim step, smallest, worst of 16 seeds | at least 0 | 0.7788 mV | 0.7769 mV | 0.7792 mV |
| trim span from the middle, smaller end, worst of 16 seeds | at least 12 mV | 12.149 mV | 12.132 mV | 12.155 mV |
| test-mode shift of the offset | at most 0.1 mV | 0.024 mV | 0.017 mV | 0.064 mV |
| test-mode leak from the driven inputs | at most 0.1 mV | 0 | 0 | 0 |
| integrator 1 a1 error, extracted | at most 0.5% | 0.160% | 0.149% | 0.191% |
| model against transistors, density runs, worst of 5 inputs (af1dbe4) | at most 1% of full scale | 0.024% | 0.024% | 0.037% |
| trim logic bench failures, 69 cases (af1dbe4, Icarus) | 0 | 0 | | |
| trim logic outputs unknown after reset (af1dbe4, Icarus) | 0 | 0 | | |
| trim logic routing and antenna violations (af1dbe4, OpenROAD) | 0 | 0 | | |
| trim logic setup and hold slack, 5% derate, worse of slow and fast (af1dbe4) | at least 0 | 389.7 ns, 0.187 ns | | |

The untrimmed offset of each mismatch seed, the worst of its five conditions (27 C at 1.08, 1.2
and 1.32 V, 0 C and 85 C at 1.2 V), in mV, from the same run:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.248 | 0.609 | 1.541 | 1.315 | 0.260 | 1.467 | 1.005 | 1.055 | 1.258 | 0.598 | 0.043 | 1.253 | 0.203 | 0.964 | 0.525 | 0.368 |
| ss_cold | 0.599 | 0.549 | 1.451 | 1.280 | 0.250 | 1.407 | 0.995 | 1.103 | 1.556 | 0.538 | 0.075 | 1.192 | 0.353 | 0.905 | 0.490 | 0.358 |
| ff_hot | 0.210 | 0.633 | 1.609 | 1.329 | 0.278 | 1.500 | 1.042 | 1.037 | 1.251 | 0.641 | 0.051 | 1.274 | 0.185 | 1.017 | 0.532 | 0.373 |

The step between codes 15 and 16, which the integrator reads, ran from 0.777 to 0.794 mV over the
48 runs. It is the step with the most spread over mismatch, about 0.45% sigma, so it is held inside
0.774 to 0.800 mV over the 16 seeds but not at 3 sigma (doc/design_notes.rst). With no mismatch
the trim bench at tt read a middle step of 0.792 mV (`signoff sim ... trim --corner tt --samples
0`, commit 1c67c60). Both drawn blocks sign off with SIGNOFF PASS in the same CI run (DRC, LVS,
their rows on the extraction, and the planted Ci1 wiring fault caught by LVS).

## Run time

The 10 minutes aimed at for a density run on one thread, and the 45 minutes aimed at for CI, are
not met. In the CI run of commit 1c67c60, eight runs at a time on 8 cores, the density runs took
19.7, 19.5, 19.6, 19.7 and 20.3 minutes at tt (inputs -0.3, -0.6, 0, 0.3 and 0.6 of full scale),
25.5, 24.8, 26.3, 25.5 and 23.3 minutes at ss_cold and 19.8, 19.1, 19.9, 20.0 and 19.8 minutes at
ff_hot, and CI took 76 minutes of wall time (588 minutes of CPU), inside CI's 120. The clean-clone
CI run of commit 6195b4b, whose changes since 1c67c60 are only in the documents, the crossings
configuration and the pending list, passed in 67 minutes of wall time. The clean-clone CI run
of commit af1dbe4, which adds the trim logic's bench and flow and the model comparison, passed
in 73 minutes of wall time (569 minutes of CPU). A density run
alone at tt and 0.3 took 15.6 minutes with up to three other runs on the machine. The tries that
brought it there, and those that lost decisions and were reverted, are in doc/design_notes.rst
(Run time of the density run); the circuit has 294 MOS devices against the 200 planned.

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
