Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by hand and
with an ideal loop in Python. No circuit was simulated in that review. A second reading of the plan
added the cases R1 to R4. Each finding below names its failing case, its severity, the fix and the
test or run that covers it now. Where nothing covers a finding yet, the table says so.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A -3 dBFS tone at 332 Hz with both NTF zeros at DC gives 78.9 dB from quantisation alone, so the
       SNDR row fails with circuit noise at ff_hot.
     - serious
     - Two NTF zeros near 700 Hz through g = 7.6e-4 from x2 into integrator 1 (2.28 fF against 3 pF).
     - pytest cases on the model (tests/test_model.py) put the NTF zeros and the notch of a
       simulated spectrum at 701 Hz and sweep ten -3 dBFS tones, bin 85 of 2^16 among them. The
       model bench measures g and the other parameters on transistors at every corner and holds
       the worst tone to the SNDR row.
   * - DR2
     - With a1 = a2 = 1/2 a -3 dBFS tone drives OTA 2 to 0.906 V at ss_cold.
     - serious
     - a1 = 1/3, a2 = 0.39, outputs centred at 0.55 V.
     - The density bench prints the settled extremes of all four integrator outputs, sampled at the
       end of each phase (settled_max_v, settled_min_v), with the differential and common-mode
       extremes of x1 and x2, at each corner and input. They are printed, not held by a row yet.
       The start-up bench holds both common modes to 0.55 V.
   * - DR3
     - The DAC could act on the previous decision while BIT showed the new one.
     - serious
     - The capture latch in the comparator takes the decision on P2 rising and drives both the DAC
       gating and BIT. The summer opens on P1A before the comparator fires.
     - Comparator bench at ss_cold with 10 uV (row comparator_resolve); clockgen bench (row
       clockgen_comparator_gap); density rows at input 0.
   * - DR4
     - A sign-only search ends a full step away; cycles counted during start-up can flip the MSB.
     - serious
     - Nearest-code rule with a half-step threshold, the same in model and logic.
     - The trim logic's Icarus bench (row trim_logic_bench) replays model bitstreams at +-0.388 mV,
       +-11.9 mV, either side of each code boundary and with a reset in mid-search, against the
       same search in Python (tests/test_search.py). The planted threshold fault is caught by that
       bench in signoff run (36 failing cases in the CI run of commit af1dbe4).
   * - DR5
     - The density row had no way to apply a trim code.
     - serious
     - The density bench reads integrator 1's offset at 27 C and 1.2 V and applies the nearest code.
     - Density rows (function_tt and density).
   * - DR6
     - The CPU time of the density run did not close.
     - serious
     - At most 200 MOS devices, gear at reltol 1e-3, the full deck timed over 20 cycles.
     - The timings are in the design notes. The whole circuit has 294 MOS devices against the 200
       planned (the trim DAC's switch tree is 62 of them), and a density run took 19 to 26
       minutes in the CI run of commit 1c67c60 (eight at a time), 15.6 minutes alone at tt, over
       the 12 aimed at. CI's wall time is in the README.
   * - DR7
     - 1024 samples of exactly 1 kHz hold only 256 distinct phases.
     - minor
     - 256 samples of one 1 kHz period, reltol 1e-5, each held value read 60 ns after CK falls, where
       P2D starts integrator 1's transfer.
     - Sampler bench (row sampler_sfdr), on the extracted sampler.
   * - DR8
     - A listed parent hides its children's layouts.
     - minor
     - Integrator 1 is one leaf with OTA 1 inside. The top is included by the decks, not listed.
     - The integrator 1 configuration (DRC, LVS and its own a1 bench on the extraction), and the
       models configuration, whose benches simulate both drawn leaves extracted.
   * - DR9
     - In P1 the feedback factor is about 0.91, so a margin shown in P2 alone can be 42 to 46 degrees.
     - minor
     - The OTA benches print the worse phase margin of both phases.
     - OTA benches (rows ota1_phase_margin and ota2_phase_margin).
   * - DR10
     - Power arithmetic left out the bias pin.
     - minor
     - The power bench adds the IBIAS pin power to the supply and reference sources.
     - Power bench (row power).
   * - DR11
     - OTA 1 flicker noise needs about 100 um2 an input device.
     - minor
     - 160 um2 PMOS input devices.
     - `make noise` gives the device-by-device .noise estimate (design notes). The SNDR row that
       carries it waits for the model.
   * - DR12
     - The worst of 16 seeds is only about 1.8 sigma.
     - minor
     - Offset and drift sized for a 3 sigma part.
     - Trim bench over 16 seeds at every corner (row offset_untrimmed), which prints every value.
   * - DR13
     - CMFB start-up within 32 cycles needs Cs/(Cs+Cc) of at least 0.12.
     - minor
     - Cs/(Cs+Cc) = 0.2 in both OTAs.
     - Start-up bench (row startup).
   * - DR14
     - The trim divider's current through the 1 kOhm references is a 0.17% gain error.
     - minor
     - The benches feed the references through 1 kOhm, so the transistor figures carry it.
     - The density bench gives the model the time average of the reference pins from its own
       run (0.99845 of full scale at tt, input 0.6, one signoff sim run on the schematic with the
       extracted core), and prints model_gap_pct (row model_agreement).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In test mode the driven input pins still reach the sampling capacitors through 1 kOhm, so the
       search ends at code 0 or 31.
     - serious
     - In test mode the samplers and the summer's input branch are held off, and both sampling
       capacitors sample an internal 0.6 V node (VCM from the reference divider) through their own
       switches.
     - Testmode bench: input_leak_mv with the pins driven to half scale, and test_shift_mv between the
       two modes. A whole-modulator run with TEST = 1 and the trim logic in Icarus through d_cosim
       (benches/cosim.py, `make cosim`) is committed, but has no row and does not run in CI.
   * - R2
     - A start-up that sticks at a rail passes a row measured against the run's own final value.
     - serious
     - The start-up bench measures against the designed 0.55 V and prints a failing count when BIT
       does not toggle afterwards.
     - Start-up bench (row startup).
   * - R3
     - The SNDR margin rests on the 2.28 fF g path, which no transistor figure checks.
     - serious
     - Measure signed g on integrator 1 at each corner and use it in the model.
     - The model bench reads g signed on the extracted integrator 1 at every corner (x2 held at
       plus and minus 0.2 V in two transients of one run). The planted crossed g path reads
       g = -8.97e-4 at tt and fails the SNDR row at 73.95 dB.
   * - R4
     - Most trim codes are never simulated, so a wrong MSB weight passes every row.
     - serious
     - A bench of integrator 1 with the trim DAC over all 32 codes at each corner.
     - Trim bench at every corner and seed: one cycle of every code reads the tree's output, codes 0
       and 31 and codes 15 and 16 are read by integrator 1 (rows trim_max_step, trim_monotonic and
       trim_span).

Review of release 0.1
---------------------

The landed circuits, benches and CI results of release 0.1 were read and rerun by the same method.
V10 to V12 are rules of the model and are covered with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The trim step between codes 15 and 16 read 0.8116 and 0.8038 mV for two mismatch seeds at tt,
       against 0.8 mV.
     - serious
     - The trim DAC is a 31-unit rppd ladder with a tree of NMOS switches and one 60 fF capacitor a
       side, so each step is one resistor's drop. 0.26% sigma a step against the 1.6% window; the
       arithmetic is in the design notes. The middle step, which the integrator reads, spread 0.45%
       sigma over the seeds and reached 0.7997 mV, so the middle unit's halves were shortened by
       0.7% (design notes); its 3 sigma range is still not held, the 16 seeds are.
     - Trim bench over 16 seeds at every corner (rows trim_max_step, trim_monotonic and trim_span).
   * - V2
     - A third of the offset readings gave no value, the operating point ending in a bare "Error:".
     - serious
     - The readings start from a ramp of supply, references, input and bias, and sim.run retries a
       run whose operating point fails (pytest case in tests/test_sim.py).
     - Row offset_untrimmed over 16 seeds at every corner.
   * - V3
     - XMT held 2.12 V across its gate oxide and XMGC 2.12 V across its drain junction at ff_hot.
     - serious
     - The boot capacitor charges to VCM (0.6 V), so BOOST stays at or under VIN + 0.6 V.
     - Sampler bench, row sampler_stress (at most 1.6 V, extracted, every corner).
   * - V4
     - The CMFB sources of OTA 1 gave as much flicker noise as the input pair.
     - serious
     - XM10 and XM11 at four times the area; device-by-device noise table in the design notes.
     - `make noise` (an estimate from .noise, outside CI), and the model bench's flicker1 at every
       corner, which the SNDR row carries.
   * - V5
     - NMOS-only switches in the summer's x1 and x2 branches and the g path stall above 0.65 V at ss,
       0 C and 1.08 V.
     - minor
     - Transmission gates. The summer's PMOS open on P1EB, the complement of P1A one gate early.
     - Density rows at ss_cold and the crossings run; the clockgen bench counts P1EB in its
       non-overlap.
   * - V6
     - The phase lines had no wire estimate, and the non-overlap is tightest at ff, 0 C, 1.32 V.
     - minor
     - 10 fF of wiring on each phase line in the top.
     - Crossings run, corner ff_cold_high (doc/crossings.rst).
   * - V7
     - The trim was held at one extreme of supply or temperature at a time.
     - minor
     - The trim bench adds the two combined extremes that matter for drift, 0 C at 1.08 V and
       85 C at 1.32 V, each a transient of its own from the ramp, to its five earlier conditions.
       The other two combinations are not read.
     - The trim bench now reads 0 C at 1.08 V and 85 C at 1.32 V as well, and rows
       offset_untrimmed and offset_trimmed take all seven conditions. The readings away from 27 C
       and 1.2 V still carry about 0.06 mV of the start-up tail of x1 (design notes, start-up
       drift), which is left inside the trimmed figure.
   * - V8
     - The comparator bench drove 200 fF through 100 kOhm and loaded D with 90 fF.
     - minor
     - Each input floats on the summer's 100 fF load once a switch opens 3 ns before CK, and D and
       DB drive the transistors of the BIT driver and DAC gating.
     - Comparator bench (rows comparator_resolve and comparator_sign).
   * - V9
     - CI took 87 of its 120 minutes, most of it in density runs of 21 to 28 minutes.
     - serious
     - Breakpoints ahead of the measured clock events at the default chgtol, a pacer on the
       StrongARM's output difference, buffered StrongARM outputs, a tight rerun of any segment
       that loses a decision, and the trim code read with bench phases. A density run took 19 to
       26 minutes in the CI run of commit 1c67c60 (eight at a time) and 15.6 minutes alone at tt,
       not the 10 aimed at; that CI run took 76 minutes, not the 45 aimed at (design notes).
     - Row density_decisions at every corner and input, and CI's recorded time in the README. The
       10-minute and 45-minute targets are not met.
   * - V10
     - .noise on OTA 1 with a floating summing node rises as 1/f^2 from gate-leakage shot noise.
     - serious
     - The OTA noise decks hold the inputs on 1 F for the 1/f fit, and the closed-loop thermal
       integral sums only the channel and series-resistance sources of each device, leaving out
       the gate and junction shot-noise sources. In the loop the leakage is a common-mode shift
       of i/(Cs fs), 0.68 mV for 174 pA on 1 pF at 256 kHz, not noise.
     - Model bench at every corner (noise1, flicker1, noise2, flicker2, all .noise and kT/C
       estimates), carried by the SNDR row.
   * - V11
     - A comparator offset reaches the input through x2 and g, which integrator 1 readings never see.
     - minor
     - The model carries the comparator offset (comparator_share, checked against a 2^17-cycle loop
       run in tests/test_model.py).
     - The trim bench reads the comparator offset of every seed at every corner and adds its share
       at the input to offset_trimmed (comparator_share_mv). The model bench carries it into the
       SNDR row.
   * - V12
     - One 2^16-sample record scatters the SNDR by about 0.6 dB.
     - minor
     - One noise draw a tone, seed k + 1 for the k-th of ten tones, the worst tone taken.
     - kumsid/model.py (sndr_sweep). The model bench prints the record length, the number of tones
       and every tone's SNDR, and the row takes the worst.

Review of release 0.2
---------------------

The circuits, layouts, benches and documents of release 0.2 were read again and rerun on a copy,
with a comparator-offset reading over four seeds and the CMFB sense switches at ss_cold and tt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The CMFB sense switches of both OTAs, NMOS alone, stop conducting above 0.65 V at ss, 0 C,
       1.08 V, so the common mode of x1 rises with its swing.
     - serious
     - PMOS partners on PH2B make XM12 and XM13 transmission gates in both OTAs, with P2B from the
       clock generator. The extracted integrator 1 also weighted X1P 35% above X1N in the sensed
       common mode (22.5 fF from one sense track onto sample_bottom), so both sense tracks now run
       between VSS shields (design notes). At ss_cold and 0.35 V differential the x1 common mode
       went from 0.611 to 0.548 V and the high output from 0.786 to 0.723 V, extracted.
     - cmfb_swing bench on the extracted integrator 1 at every corner, rows cmfb_swing_high (at
       most 0.75 V) and cmfb_swing_low (at least 0.35 V); OTA rows at every corner. A tone through
       the whole modulator (W3) was run once at ss_cold, outside CI.
   * - W2
     - The top plates of Cs1 leave the drawn integrator 1 for the trim capacitors in the undrawn
       trim DAC, with no wire estimate.
     - serious
     - The trim capacitors and their four switches moved into integrator 1, drawn beside the Cs1
       array and mirrored, so TP and TN stay inside the drawn block and only VT and VM leave the
       trim DAC (10 fF of wire estimate each). Drawn, the top-plate strap adds 0.7 fF in parallel,
       so the capacitors are 6.27 um, not 6.315 um, which kept the largest step under 0.8 mV.
     - Integrator 1 configuration (DRC, LVS, a1 on the extraction), and the trim and test-mode
       rows, which simulate the extracted integrator 1 with the trim capacitors inside.
   * - W3
     - No transistor run swings the loop as a -3 dBFS tone does.
     - minor
     - A run of the whole modulator with a -3 dBFS 1 kHz tone at ss_cold, outside CI (`make tone`).
       x1 and x2 held between 0.394 and 0.698 V with their common modes within 0.538 to 0.554 V,
       no decision lost, and the sinc^3 decimated bitstream within 0.110% of full scale of the
       model's (doc/tone.rst, extracted core, commit 593676d).
     - `make tone`, outside CI, run once. One corner and one period only.
   * - W4
     - The density bench read its trim step from codes 15 and 16 once each, with the start-up drift
       in it (0.712 mV at ss_cold).
     - minor
     - The density bench reads 15, 16, 16, 15 and takes the means, as the trim bench does. At
       ss_cold and input 0.6 it then read a step of 0.747 mV (`signoff sim ... density --corner
       ss_cold --at vin_fs=0.6 --samples 0`, commit 8705481), still under the 0.777 to 0.794 mV
       of the trim bench's seeds there. The rest of the difference is not explained, so the code
       can still be one off where the offset lies near a boundary.
     - Density rows and model_agreement, which use that step and code.
   * - W5
     - The comparator offset, about 8 mV sigma over four seeds, moves x2.
     - minor
     - The comparator offset is read by a bisection inside one ngspice run, through the summer
       loaded by the comparator, and any decision out of order fails the reading.
     - Trim bench (every seed and corner) and model bench (every corner).
   * - W6
     - The sampler bench holds both DAC devices off, so the bottom-plate step of every cycle is not
       in the SFDR row.
     - minor
     - Not fixed.
     - Nothing yet.
   * - W7
     - VCM moves 2.4 mV between normal and test mode, and the ladder span is 0.81% larger in test
       mode (up to 0.1 mV at the end codes).
     - minor
     - Not fixed.
     - Row test_mode_shift holds the offset change at code 16. Nothing covers the end codes.
   * - W8
     - At ss_cold the tree output for code 31 settles 0.45 to 0.48 mV short of its tap within a
       phase, 0.06 mV at the input.
     - minor
     - Not fixed. The trim bench reads every tap after one cycle, as the integrator sees it.
     - Trim rows at ss_cold carry it.
   * - W9
     - Document errors: the flow constraints put the trim DAC on P2D, DR4 said its fault had not
       run, the shift from leakage was given as under 1 uV, and the README put release 0.2 over
       the mismatch set.
     - minor
     - Corrected in flow/trim/constraint.sdc, DR4 and V10 above, and the README.
     - Nothing runs on documents.
   * - W10
     - CI takes 67 to 76 minutes on 8 cores and each release adds runs.
     - minor
     - CPU minutes recorded beside wall time in the README. The model bench runs in CI (about
       2 minutes a corner); the tone and mismatch runs are make targets outside CI.
     - CI's recorded time in the README. The clean-clone CI run of commit 5e721c8 took 92 minutes
       and 703 CPU minutes (commit 100a112: 104 and 774; commit 9036128: 96 and 731), over the
       90 minutes aimed at; that of commit aeb91d5 took 87 minutes and 665 CPU minutes, and that
       of e2f3c45 95 and 714, after CI failed on it, most likely with a density run past its
       40-minute time-out (design notes, Density run past its time-out); that of 2e06ec5, the
       same work on a slower machine, 122 and 919, past CI's 120, and CI did not finish on
       ef0b60b. Commit 3f9faf5 made the retries after a stopped segment cheaper and read the held
       trim offsets later on a larger step: 94 and 710, the density run at ss_cold and +0.6 of
       full scale 24 minutes in place of 37 to 53, the slowest now 28. That of a2b9fc8, on a
       slower machine, took 144 and 1102 and failed on the model bench at ss_cold (README, Run
       time). That of 5515b1c, with the drawn blocks' configurations run beside the modulator's,
       took 91 and 702. Met in one run of nine, so this stays open.
   * - W11
     - ngspice draws mismatch in netlist order, and the macro had the clock generator first, so a
       trim code read on a seed belonged to another sample of integrator 1 than the whole
       modulator of that seed.
     - serious
     - The macro netlist and the offset readings' deck now instantiate the samplers, integrator 1,
       the trim DAC and the bias first, in the same order (design notes). The comparator is still
       drawn in a deck of its own, so the comparator offset that the trim bench reads for a seed
       is not that of the seed's modulator.
     - `make mismatch` and `make testmode`, outside CI, which run the density and cosim benches on
       single seeds through tools/seeded.py.
   * - W12
     - With mismatch, BIT can disagree with the sign of the comparator input by the comparator's
       own offset, so a decision counted by the density bench is a lost decision only without
       mismatch.
     - minor
     - The density bench prints the largest comparator input that BIT contradicts, and the cosim
       bench the decisions that no single comparator threshold explains.
     - `make mismatch` (doc/mismatch.rst) and `make testmode` (doc/testmode_cosim.rst). The
       density_decisions row runs without mismatch.
   * - W13
     - The test-mode run on transistors uses short counts (PEAK 64), where one count is 0.29 mV at
       the input, so the search can end one code off the nearest, on the model as well.
     - minor
     - Not fixed. Seed 8 at tt settled on code 14 on transistors, the trim bench's full-count
       code, against 13 from the same short search on the model.
     - `make testmode`, outside CI (doc/testmode_cosim.rst).
   * - W14
     - The datasheet gave neither the chgtol that whole-macro transients need nor what the sampler
       SFDR row reads, so a user's runs showed failures that the circuit does not have.
     - minor
     - Both stated in the datasheet and README.
     - Nothing runs on documents.
   * - W15
     - The trim bench read each held supply and temperature 26 cycles after the clock started,
       before the common mode of x1 had settled: at ss_cold those readings sat up to 0.30 mV
       above settled ones.
     - serious
     - Read 38 cycles after the start, the tail printed beside each (design notes, Held offsets
       read before the common mode settled).
     - The trim bench in CI, which prints settling_*_mv for each held condition.
