Design notes
============

Each note gives a failure met while designing, its cause and the fix. Figures are from the
schematic unless a note says otherwise, and each names the bench and corner that gave it.

Whole modulator
---------------

Transient stopped with "timestep too small"
   Runs of the whole modulator stopped at random points with "timestep too small, trouble with node
   vrefp", at every corner and with every integration method tried. With ngdebug set, ngspice shows
   that one Newton iteration had turned the whole solution into NaN. The OSDI transistor models are
   evaluated at the last iterate, so every retry with a smaller step starts from NaN and fails too,
   and the run cannot recover by itself. The named node is only the first node checked. Replacing
   every rppd resistor with an ideal one did not stop it, so the NaN comes from a transistor
   evaluation. Changes to options (abstol, rshunt, step limit, backward Euler, reltol) only moved the
   stops: at tt, 13 first attempts stopped after 1 to 140 cycles.

   The stops hang on the exact step history. In the trim bench of the clean-clone CI run of commit
   ad89856, 5 of the 15 runs at tt stopped once and were run again whole at reltol 1e-4, about 1.6
   times slower. In a later trim run of seed 2 at tt, the 0 C transient stopped at 65.04 us, 5 ns
   after P1S rose, with no node out of the ordinary in the last saved point, and its run again at
   reltol 1e-4 stopped at 155 us. That transient, run alone, stopped at the same instant, and ran
   through at reltol 9e-4. The first try after a stop is now the run's own options with reltol 10%
   tighter, at about the same speed (pytest cases in tests/test_trim.py).

   That was not enough at ss_cold. In the clean-clone CI run of commit 93c2b6e, 17 of the 48 trim
   runs stopped at least once, and seed 8 at ss_cold stopped in all four tries (two or three of
   its five transients each time), so its rows had no value and CI failed. The same transient run
   alone in a new ngspice process gave the same values to the last digit as when it ran after
   another one, so the mismatch sample follows from the deck and its seed. The offset readings now
   run again only the transients that stopped short, with reltol nudged by 0.9, 0.8, 1.1 and 0.7
   before the tighter 1e-4 and 1e-5. Eight seeds at ss_cold, seed 8 among them, then all gave
   values, with one to three transients run again in six of the eight (`signoff sim ... trim
   --corner ss_cold --samples 8`, 5.1 minutes for the eight on 8 cores). The reference pins now
   carry 1 pF of pad and wiring in every whole-circuit bench, as the inputs do: the 27 C transient
   of seed 1, which had stopped at 147.07 us in the CI run, ran through with it, but seed 2 then
   stopped as above, so the capacitance is no cure.

   Three circuit faults that made stops more frequent were fixed on the way: comparator latch and
   stack nodes without wiring capacitance were pushed 0.1 V past the rails, the first clock generator
   held P2 off through a slow ramp into a NAND whose stack nodes were pumped above VDD, and the
   P2, P2D and P1 drivers gave sub-nanosecond edges into some twenty switch gates.

   The whole-circuit benches now run in segments of eight clock cycles, each a run of its own that
   ends 0.9 of a period after a rising clock edge, where CLK is low and both integrators have
   settled. A segment ends by writing every node voltage (wrnodev), and the next one holds every
   node there with .ic, finds its operating point and goes on with the clock in the same phase. A
   segment that stops is run again from its start with the next options. wrnodev prints six
   digits, so each segment start moves a node by at most 0.5 uV.

   A first version saved the state once a cycle with stop and resume inside one run and restarted
   only after a stop. After a restart from .ic, resume upset the latches: a decision with 6 mV at
   the comparator came out wrong with the stops in and right without them, on the same deck, and
   density errors reached 2 to 9% of full scale at tt. Segments run straight through, with no
   resume.

Decisions lost inside long time steps
   In 100-cycle runs at tt about one decision in ten went the wrong way, even with 80 mV at the
   comparator input, and x1 and x2 then swung to 0.8 V and 1.2 V differential against the 0.36 V
   and 0.38 V of the loop model. The capture flip-flop's master flipped inside a single 1.2 ns step
   at the P2 edge, and in other cycles the StrongARM swapped its outputs inside one 19 ns step.
   ngspice's OSDI interface does run the truncation-error test on every charge node of the compiled
   transistor models, but the test's floor is chgtol, and the default of 1e-14 C lies above the gate
   charge of a minimum sg13_lv device, so the test never limited the step and a 5 fF node could
   swing by 2 V in one accepted step. With chgtol = 1e-16 C every decision of a 100-cycle run at input 0 matched the sign of
   the summed u + 6 x1 + 7.7 x2, and x1 and x2 stayed within 0.27 V and 0.1 V. Every whole-circuit
   deck then ran with chgtol = 1e-16 C, which cost about 1.8 times the run time; it is now
   1e-17 C (see the density error at ss_cold below).

   Before this was found, the flip was blamed on charge sharing from the clocked inverters' stack
   nodes. The clocked inverters were rebuilt with their clock devices at the rails, which is kept,
   since it is the better structure anyway.

Comparator input left on 15 fF
   Once the summer's input branches open on P1A, each branch capacitor is in series with a floating
   bottom plate, so the summer outputs held only about 15 fF each. The StrongARM's kickback then
   moved both outputs from 0.88 V to 0.55 V as it fired, which also leaves the solver's charge
   errors on a very small node. Each summer output now has a 100 fF load capacitor to VSS, which
   keeps three quarters of the summed signal and leaves the weights as they were. The load and the
   segmented runs below came in together, so which of the two cured the wrong decisions of the
   restarted runs was not separated. With both, 48 decisions at input 0 and 48 at 0.3 of full scale
   (tt, 200 us, five segments) all followed the sign of u + 6 x1 + 7.7 x2.

Density error at ss_cold
   In the CI runs of 2026-12-23 the density error at ss_cold was 1.36% and 1.69% of full scale at
   inputs -0.3 and -0.6, against at most 0.16% at every other corner and input, and the estimate
   was short of the input in both (-0.2864 and -0.5831). The saved BIT of the -0.6 run rose at the
   rising clock edge in three cycles and fell half a cycle later. Segment 24 of that run was run
   again with the comparator nodes saved: with CK high and both summer outputs within 4 mV, the
   StrongARM outputs, the SR latch, the master and the slave all changed state inside one accepted
   4 ns step as P2D began to fall. No device can do that with the latch held at the rails, so it is
   the solver: Newton landed on the other state of the latches, and the truncation-error test did
   not reject the step. BIT was then wrong from that edge to the next P2, across the instant at
   which the bench reads it, while the DAC had used the right decision; each such flip at a
   negative input reads as an extra one. The same segment with chgtol = 1e-17 C, with trtol = 1 or
   with a 5 ns maximum step showed no flip; at tt the BIT edges also moved by up to 3 ns from cycle
   to cycle at 1e-16 C and not at 1e-17 C. The whole-circuit decks now use chgtol = 1e-17 C, about
   17% slower (8 cycles in 42 s against 36 s at ss_cold, 45 s against 39 s at tt, one thread). The
   density run at ss_cold and -0.6 then gave -0.60132, an error of 0.13% (`signoff sim`, schematic).

Offset readings without an operating point
   The offset-reading deck started from a DC operating point, unlike the whole-circuit benches, and
   in each CI run of release 0.1 it failed for 4 of 16 mismatch seeds at tt and 9 of 16 at ff_hot.
   ngspice then prints a bare "Error:" line, which sim.run did not take for a failed operating
   point, so it never retried. The readings now start from a ramp of supply, references, input and
   bias over 2 us, with the clock 0.5 us later, and sim.run also retries a run that ends in a bare
   "Error:" (pytest case).

Start-up drift in the offset readings
   From the ramp, the drift of x1 carried a start-up part that fell by about a quarter every two
   cycles. At tt it still read 0.34 mV in two cycles after 16 cycles, against 0.2 mV at the end, so
   a reading of code 16 taken right after the first settle put the step between codes 15 and 16 at
   0.906 mV. The first reading now waits 20 cycles, and the readings of codes 15 and 16 that scale
   the trim steps come last, read twice in the order 15, 16, 16, 15.

   Not fixed: a reading 20 cycles after the ramp still carries part of that tail. One transient at
   tt with code 16 held (bench phases, +1, -1 pattern, no mismatch) read 0.3285 mV from cycle 20,
   0.2910 from cycle 24 and 0.2725 from cycle 32, the change falling by about 0.6 every two cycles
   towards about 0.268 mV. It follows the common mode of x1, which the switched-capacitor CMFB
   pulls in by 0.8 a cycle (x1p + x1n rose from 0.59 to 1.087 V over the first 20 cycles). So the
   untrimmed offsets read at the other supplies and temperatures stand about 0.06 mV above the
   settled value; the trim steps, read after cycle 52 and by difference, do not carry it. Reading
   from cycle 14 instead of 20 would add 0.1 to 0.3 mV (CI trim runs of ad89856, seeds 1, 2, 10
   and 11 at tt), so the settle was not shortened.

Supply steps inside one transient
   A first version stepped the supply between readings within one transient to save the ramp and
   settle of each. The readings after a step were off by +0.9 mV (step to 1.32 V) and -1.0 mV (step
   to 1.2 V from 1.32 V) against the same condition read first after a ramp (0.289 and 0.275 mV),
   and the error had not died away after eight cycles. Each temperature and supply now has its own
   transient from the ramp, in one ngspice run so that a mismatch sample is drawn once.

Run time of the trim bench
   Eleven separate readings of integrator 1 with the clock generator took 10.7 minutes a run at
   ff_hot (one thread, reltol 1e-4), too long for 48 runs in CI. One 19-cycle reading ran 70 s at
   reltol 1e-4 (16,100 time points), 46 s at 1e-3, and 21 s with bench phases in place of the clock
   generator, whose slow internal ramps cost about 360 points a cycle. ngspice's KLU solver ran 1.6
   times faster but ended the transient at 61 us of 75 us with no error line, and was dropped. The
   trim bench now drives integrator 1 with bench phases that follow the clock generator's timing at
   tt, at reltol 1e-3 (an untrimmed offset moved by under 10 uV against 1e-4), and reads with a
   +1, -1 DAC pattern over six cycles. The bench phases move an offset by about 0.1 mV against the
   clock generator, so the density and test-mode benches keep the clock generator. A trim run now
   takes about 5 minutes on one thread.

   A 50 ns step limit in place of 20 ns moved an offset read after 32 cycles at tt by 1 uV and ran
   20% faster (100 ns: 4 uV). With it, and with the cheaper try after a stop, two seeds at tt took
   2.7 minutes each, two at a time (`signoff sim ... trim --corner tt --samples 2`), against about
   5 minutes before and up to 12 in CI where a run stopped. In the clean-clone CI run of 93c2b6e,
   though, the step between codes 15 and 16 read by the integrator rose by 5 to 8 uV in 4 of the
   16 seeds at ff_hot against the 20 ns runs of the same seeds, to 0.8002 mV in seed 15 against
   the 0.8 mV of trim_max_step, while the tree put that step at 0.786 mV. The step limit is back
   at 20 ns. The step read by the integrator carries some 10 uV of numerical spread, and its
   largest value over 16 seeds at ff_hot is 0.7968 mV, so the row holds with little margin.

   Windows of an eighth and of half a cycle for the 32 probes of the tree's output were tried to
   shorten the sweep. With eighths, a code set at a phase edge read up to 10 mV short of its tap
   450 ns later. With halves, one code read in P1 and the next in P2, and the steps alternated by
   1.1% of a step (0.7968, 0.7798, 0.7921, 0.7848 mV for seed 1 at tt), the levels read in P2
   standing about 70 uV above those read in P1. The sweep keeps one code a cycle, read at the end
   of P2.

   The test-mode bench reads its three offsets (normal, test mode, test mode with the pins
   driven) with the +1, -1 DAC pattern at reltol 1e-3, keeping the clock generator that gates the
   phases in test mode: 2 minutes at tt against about 8. Its figures are differences of readings
   taken alike: test_shift_mv read 0.030 mV and input_leak_mv 0 at tt (`signoff sim ... testmode
   --corner tt`), against 0.010 mV for the shift with the 4-cycle pattern at reltol 1e-4. At
   ff_hot the shift read 0.064 mV this way (CI run of 93c2b6e) and 0.067 mV the old way (5.0
   minutes), so the larger shift there belongs to the circuit, not to the reading.

First trim code read before the drift settled
   In the CI run of 2026-12-23 the trim sweep at ff_hot read code 0, the first code held, as
   -7.2 mV against -11.5 mV for code 1, so trim_monotonic and trim_span failed there. The first
   window still carried the start-up drift of x1. The sweep now holds code 0 once before the
   reading that counts.

Operating point of the whole circuit
   The DC operating point of the whole modulator failed through gmin and source stepping, and in
   some runs the transient operating point failed too (NaN on the reference nodes). The floating
   switched-capacitor nodes leave it ill-posed. Every bench of the whole circuit now ramps the
   supply, references, inputs and IBIAS from zero over 2 us and starts the clock 0.5 us later, so
   each run starts from the all-zero point, as a part does at power-up.

Simulation time
   The whole deck was first timed over 80 clock cycles, one thread, gear at reltol 1e-3 with rshunt:
   277 s at tt and 261 s at ff_hot, about 3.4 s a cycle, against 2.1 s a cycle at ss_cold with
   the clock phases from bench sources. With chgtol = 1e-16 C a cycle takes about 3.6 s at tt
   (25.6 cycles in 93 s, one thread, on a shared machine), so a 289-cycle density run with its
   two offset readings took about 20 minutes, over the 12 minutes aimed at. At chgtol = 1e-17 C the
   density runs of the CI run of 2026-12-23 (commit c65e9a4) took 21 to 28 minutes each, eight at
   a time on 8 cores. The circuit has 237 MOS devices against the 200 planned: the clock generator
   (56) and the comparator (39) are over their budgets. The offset readings run without the tighter chgtol, since it nearly doubled
   their time and moved the offset at tt by less than 1 uV (0.1262 against 0.1255 mV).

Unit tests stalled beside the simulations
   With the mismatch, tone and test-mode runs on all 8 cores, `make pytest` ran for over 30 minutes
   in tests/test_model.py, at about 1.5 cores, where it takes 6 s alone. numpy's BLAS starts a
   thread a core, and those threads spin while they wait, against the ngspice runs. With
   OPENBLAS_NUM_THREADS=1 the same file passed in 5 s on the loaded machine. The Makefile now sets
   one BLAS and OpenMP thread for everything it starts, the benches that signoff runs included.

Run time of the density run (open)
   A density run must take at most 10 minutes on one thread with no decision lost to the solver.
   It does not yet: on the circuit of commit bd0f6ef (289 MOS devices with the ladder trim DAC and
   the extracted sampler and integrator 1) a run took 19 to 25 minutes (`signoff sim`, one
   thread, with the machine loaded to between 3 and 7 by other runs), about 2.2 times faster than
   the old scheme with no decision lost at tt (0.3), ss_cold (-0.6) and ff_hot (0.6).

   Profile of one 8-cycle segment of the release 0.1 circuit at chgtol = 1e-17 C: 951 accepted and
   358 rejected points a cycle at tt (954 and 375 at ss_cold), 4342 Newton iterations a cycle, 50 s
   at tt and 42 s at ss_cold. 400 of the accepted points fall from 5 ns before to 60 ns after the
   rising clock edge (median step 44 ps), 217 in the 25 ns around the falling edge (19 ps) and
   228 in the 80 ns after it. The quiet phases take about 100, held by the 50 ns step limit.
   Device evaluation is 91% of the run time.

   Each try, as iterations a cycle and wrong decisions among those checked (8-cycle segments at tt
   unless noted):

   - chgtol 1e-17: 4342, 0 of 15. 1e-16: 3449, 0 of 15. 1e-15: 2760, 0 of 15.
   - default chgtol with a 50 ns step limit: 1827, 3 of 15; with 200 ns: 1800, 3 of 15; with 5 ns:
     3278, 1 of 15; with 2 ns: 5605, 0 of 15; with 0.5 ns: 17633, 0 of 15.
   - trtol = 1 flipped a latch in the first cycle. itl4 had no effect at any value.
   - ideal phase sources in place of the clock generator (a diagnostic only): 1453, 0 of 22.
   - breakpoints ahead of the measured clock events at default chgtol: 1888, 0 of 7 (1 of 7
     without them). Kept.
   - breakpoints with chgtol 1e-13: 1203, 2 of 7. With trap: 1340, 2 of 7. With backward Euler:
     4575, 0 of 7. With a looser vntol and abstol: 1787, 5% faster, not kept.
   - trtol 14: 13% fewer iterations, but flips at 12 to 30 mV inputs, rejected.
   - a clock generator with a faster P1 rise and 2 ns P2D lag: 3% fewer iterations, reverted.
   - full runs with breakpoints and the old comparator: 840, 1009 and 780 s at tt, ss_cold and
     ff_hot, with 8, 0 and 1 wrong decisions of 288, all at inputs of 1.8 mV or less (see the
     comparator notes).

   The whole-circuit benches now run their first segment (the ramp and two cycles) at
   chgtol 1e-17, measure there when P1A, P1, P2 and P2D cross mid-supply, and run every later
   segment at the default chgtol with solver breakpoints 8 and 3 ns ahead of each event. A run
   stops with an error if the events drift by more than 2 ns. What keeps the run over 10 minutes is
   about 1950 iterations a cycle at 1.2 to 1.6 ms each over 289 cycles, plus 100 to 280 s of offset
   readings. Every try that cut the iterations further (a looser trtol or chgtol) brought the
   flips back. The remaining levers are the device count (289 against the 200 planned, of which
   the trim DAC's tree is 62) and reading one trim code instead of two in the density bench.

   Tries of 2026-12-24, on the circuit of commit e5c37b8 at tt and 0.3 of full scale, one thread:

   - The run as it stood: 18.9 minutes (`signoff sim ... density --corner tt --at vin_fs=0.3`,
     five other runs on the machine), 0 of 288 decisions lost. The offset readings that choose the
     trim code took 2.7 minutes of it (44 cycles with the clock generator at reltol 1e-4), each
     8-cycle segment about 26 s.
   - perf on one segment: PSP 103 evaluation 53% of the time and the power, logarithm and
     exponential it calls 14% more; ngspice's own code about 15%. Only fewer transistor
     evaluations (devices or iterations) can cut the run by much.
   - The trim tree's 62 switches and the 10 code inverters taken out (a diagnostic only): 21% off a
     segment. The tree is the least a 32-tap selection with pass switches takes, and binary
     capacitors were dropped for their mismatch (Trim DAC notes), so the tree stays.
   - reltol 2e-3 with trtol 10: 26% off one segment with the same decisions and x1 within 25 uV.
     Over a whole run it lost decisions of 8 to 64 mV in 7 of 36 segments (the capture latch
     flipping inside a long step), and the reruns at the tight options took back the time saved.
     Reverted. reltol 3e-3 alone: 30% off one segment, not run whole after that.
   - On one segment at reltol 1e-3: a 70 or 100 ns step limit, 2 and 0% off, the 100 ns case with
     a lost decision; only the breakpoint 3 ns ahead of each event (not the one 8 ns ahead): no
     gain and a lost decision; maxord 3: no change; trtol 10: 6% off; KLU on an offset reading:
     12% slower.
   - The trim code now comes from readings with bench phases, the +1, -1 pattern and reltol 1e-3:
     34 s in place of 2.7 minutes. The bench phases put the offset 0.1 to 0.2 mV (a quarter of a
     step at most) from the clock generator's, so the code can differ by one near a boundary,
     which moves the density by at most 0.13% of full scale.
   - A stop now gets a first try at reltol 9e-4 in place of 7e-4 (see the stops above).

   With these the run at tt and 0.3 took 15.6 minutes (same command, up to three other runs on the
   machine), 0 of 288 decisions lost, error 0.090% of full scale: 17% faster, still over the 10
   minutes aimed at. Each segment still takes about 24 s, 1960 iterations a cycle at about 1.6 ms.

   In the clean-clone CI run of commit 1c67c60, eight runs at a time on 8 cores, the fifteen
   density runs took 19.1 to 20.3 minutes at tt and ff_hot and 23.3 to 26.3 minutes at ss_cold,
   with 0 decisions lost at every corner and input, and the whole CI run took 76 minutes. Eight runs
   at once are slower than one alone (15.6 minutes at tt above), most likely from the shared memory
   and caches, which was not measured.

Density run past its time-out
   The CI run of commit e2f3c45 failed the spec check of kumsid after 5975 s; the part of its output
   that was kept does not name the item. A clean-clone .ci/run of the same commit on 2026-12-26,
   eight runs at a time on 8 cores, passed in 5682 s with all 895 recorded figures equal to the
   record, so the circuit and benches give the same figures run to run. The slowest density run
   there, ss_cold at +0.6 of full scale, took 2219 s against the 40 minutes (2400 s) that signoff
   allowed a density run: 19 of its segment runs stopped with "timestep too small" (see above) and
   one lost a decision, and each ran again from the segment start, against 7 to 14 stops in the
   other ss_cold runs (23 to 27 minutes) and at most one at tt and ff_hot (18 to 21 minutes).
   Every other bench took at most 21% of its time-out (trim 9.4 of 45 minutes, power 6.6 of 60).
   The failed CI run was 5% slower as a whole, and one run beside different neighbours can lose
   more than the 8% left, so that density run most likely passed its time-out, which fails the
   row. The run bounds its own work by count, 37 segments each with a fixed list of tries, so the
   density time-out is now 75 minutes, twice that run, and guards against a hung ngspice only. A
   clean-clone .ci/run of commit 2e06ec5, which made that change, passed with the same 895
   figures, but the machine ran slower: 919 CPU minutes against 714 for the same work, 122
   minutes of wall time, and the same density run took 3194 s (53 minutes), which the old
   time-out would have failed.

   One try at the cause, on one segment that stopped in that run (segment 8, 125 ns after P1 rose,
   the steps doubling from 1.6 to 25 ns before the stop): with a 20 ns step limit in place of
   50 ns it ran through in 51 s, one thread, where the 50 ns run took 37 s to its stop at 89% of
   the segment, so about 22% slower for the same simulated time. A step limit moved the stops
   elsewhere in the tries of the note above, and this one segment does not show otherwise, so it
   was not adopted.

Stops traced to NaN from the OSDI models
   A diagnostic library, loaded into ngspice for these runs only and not part of the project,
   wrapped the evaluation of each OSDI model and reported the first instance whose residuals
   turned non-finite while its terminal voltages were finite. Two stopped segments of the density
   run at ss_cold and +0.6 of full scale (2026-12-26): in the first segment, during the supply
   ramp at 0.62 V, the StrongARM PMOS devices of the comparator returned NaN with their drains at
   10^6 to 10^8 V and the clock at -1940 V; in the second, 10 us later, the stacked PMOS pair
   below P1U in the clock generator did, with the stack node at 1.6e9 V. So a Newton iterate ran
   far off, PSP 103 gave NaN there, and ngspice evaluates an OSDI device at the last iterate, not at
   a prediction from the accepted points as its own MOS models do, so every retry at a smaller
   step starts from the NaN and the run stops with "timestep too small" at whichever node comes
   first in its list (vrefp). The iterate that runs off depends on the exact step history, which is
   why a nudged reltol goes through. No option of ngspice limits the Newton step of an OSDI
   device, so the cause stays; what changed is the cost of a stop. A stopped segment was tried
   again at reltol 9e-4 and 7e-4, then at chgtol 1e-17 (about twice the time) and then with
   backward Euler (four to seven times): in that run segment 7 stopped in four tries and its fifth,
   with backward Euler, took about 7 minutes, and the first segment took 202 s with backward Euler
   against 45 s at chgtol 1e-17 and reltol 9e-4. Now five reltol nudges (9e-4, 8e-4, 9.5e-4, 8.5e-4,
   7e-4) come first, the first segment has two nudges of its own at chgtol 1e-17, and each options
   line is tried once, since the same deck at the same options stops at the same instant. The
   density run at ss_cold and +0.6 of full scale (`signoff sim`, one thread, beside seven to ten
   other runs) then took 26 CPU minutes against 42 before, with 14 stops against 19, each through
   at a nudged reltol, and the same density error (0.1196%), model gap (0.0244%) and no lost
   decision.
   In the clean-clone CI run of commit 3f9faf5, eight runs at a time, the ss_cold density runs took
   24 to 28 minutes with 7 to 15 stops each, and those at tt and ff_hot 17 to 22 minutes with at
   most one.
   The model bench reads integrator 1's parameters from the difference of two transients, which
   must go through at one options line. After a stop both ran again once, from the later line; in
   the clean-clone CI run of commit a2b9fc8 at ss_cold one stopped again in that rerun and the two
   went through at reltol 9e-4 and 8e-4, so the bench gave no SNDR. Both now run again from the
   latest line while they differ, up to three times (parameters.transients_alike): alone at
   ss_cold (`signoff sim`) they met in the second rerun, at reltol 8e-4, and SNDR read 81.36 dB (model).

Decision lost at a segment restart
   In the clean-clone CI run of commit ad89856 the density run at ss_cold and -0.3 of full scale
   read 1.37% of full scale, with one decision lost: the comparator decided -50.6 mV in the last
   cycle of a segment, and BIT read the other way in the next, so the capture latch flipped at or
   just after the restart. Each segment of a whole-circuit run is now checked, with the last period
   of the segment before, for decisions that BIT does not follow, and a segment that loses one runs
   again at chgtol 1e-17. Applied to that run's saved waveforms, the check flags exactly the
   segment after that restart. The clean-clone CI runs of commits 93c2b6e and 1c67c60 lost no
   decision in that case, and the second read 0.032% of full scale there.

StrongARM decision reversed inside one step
   At the default chgtol a StrongARM decision flipped inside one 190 ps step. The truncation test
   weighs each node against its own charge, so a difference of millivolts between two outputs
   that fall by a volt together is never checked. The whole-circuit decks add a behavioural copy
   of out_n - out_p on its own 100 pF capacitor, which loads nothing in the circuit and makes the
   test watch the difference. Runs of the same segment with it alone, or at chgtol 1e-17, decided
   -1.36 mV where the default decided wrong. It costs about 7% more iterations.

Offset reading biased by the OTA's finite gain
   With a DAC bit that alternated every cycle from x1 = 0, x1 swung between 0 and +0.2 V, so the
   virtual ground sat at 0.1 V over the OTA gain on average, an error of about 60 uV at the input.
   The g path also fed the ramping x2 back into x1. The offset bench now holds x2 at the output
   common mode and uses the DAC pattern +1, -1, -1, +1, which returns x1 to its start every four
   cycles and swings it symmetrically.

Test-mode shift read at two solver settings
   In the clean-clone CI run of commit 688c9c4 the test-mode shift at ff_hot read 0.0908 mV
   against at most 0.1, where runs of the same circuit had read 0.064 mV. The normal-mode reading
   had stopped short at reltol 1e-3 and gone through at the nudged 9e-4, while the test-mode
   reading ran at 1e-3, so the difference carried about 27 uV of solver error between the two
   settings. Readings whose difference is a figure (the test-mode shift and input leak) are now
   all read at one options line: when one goes through only at a nudged reltol, the others are read
   again at that line (offset.alike, pytest cases in tests/test_trim.py). The trim bench's readings
   of codes 15 and 16 lie in one transient and were already read alike. After the change of the
   middle trim step below, `signoff sim ... testmode --corner ff_hot` read 0.064 mV with no stop.

Held offsets read before the common mode settled
   The trim bench reads the untrimmed offset at each held supply and temperature in a transient of
   its own, from the ramp, and read it in the window 26 cycles after the clock started. The common
   mode of x1 settles through the switched-capacitor feedback by a fifth of its error a cycle or
   less (slowest at 0 C at ss), and part of it reaches the differential reading, so those readings
   still carried a start-up tail. Read out to 50 cycles with a 50 ns step limit (seeds 1 to 13 at
   ss_cold, 51 held transients, 2026-12-26), the window at 26 cycles sat 0.005 to 0.30 mV above the
   one at 50, always above, largest at 0 C (0.30 mV at 1.08 V, seed 1; 0.28 mV, seed 4); the window
   at 38 cycles sat at most 0.043 mV from it. The trimmed offset of those seeds with the readings at
   50 cycles: 0.085 to 0.446 mV, where the record of 5e721c8 read 0.148 to 0.759 mV with the early
   readings (seed 12, 0.759 mV there, read 0.338 mV). The held readings are now taken 38 cycles
   after the clock starts, two windows before being read and left out, and the bench prints the
   change over the last six cycles (settling_*_mv) beside each. The held transients now take a
   50 ns step limit in place of 20 ns, which moved their readings by 2 to 4 uV (seed 1, ss_cold)
   and ran 25 to 32% faster, so the longer transients cost about what the short ones did. The
   readings at 27 C and 1.2 V, whose differences give the trim steps, keep 20 ns. In the
   clean-clone CI run of commit 3f9faf5 the change over the last six cycles was at most 0.095 mV,
   every one over 0.04 mV at 0 C at ss_cold (seeds 1, 4, 7, 12 and 13); seed 12 there read a
   trimmed offset of 0.382 mV against 0.338 mV at 50 cycles. Over the 48 runs the trimmed offset
   read 0.077 to 0.510 mV (worst tt, seed 7), against 0.075 to 0.759 mV in the record of 5e721c8.


Bench boost of the held transients (tried, not kept)
   The held transients of the trim bench run 44 cycles each for the common mode of x1 to settle,
   about two thirds of a trim run, so a cheaper start was tried on 2026-12-27: a 1 pF bench
   capacitor across each 50 fF CMFB sampling capacitor of OTA 1, through an ideal switch that
   opened in the middle of P1 twelve cycles after the clock started, and the readings taken from
   cycle 14. The runs were scratch scripts around offset.readings on the extracted integrator 1,
   with signoff's corner libraries switched to their mismatch sections and the seed set, against
   unboosted transients of the same seeds read out to 50 cycles. At ss_cold, seed 1, 0 C and
   1.08 V the boosted window at 14 cycles read 0.01 mV from the windows at 44 and 50. Over 20 held
   transients of seeds 1 to 4 at ss_cold, though, the boosted window at 20 cycles sat -0.141 to
   +0.010 mV from the unboosted mean of the windows at 44 and 50 cycles and still moved by up to
   0.137 mV over its last six cycles, where the bench's window at 38 cycles sat -0.020 to
   +0.035 mV from it. At 27 C and 1.32 V (seed 1) the boosted readings went from 1.367 mV at 14
   cycles to 1.635 mV at 44 and 50, the unboosted value. Cause: the switches' charge sets a
   common-mode error of the order of their charge over Cs in the steady state, and with 21 times
   the capacitance the boosted loop settles to a steady state of its own; once the switches open,
   the common mode moves to the circuit's steady state at the unboosted fifth of the error a cycle.
   A negative capacitor of -0.15 pF across each 0.2 pF holding capacitor, which leaves that steady
   state alone, made the common-mode loop run away during the supply ramp (x1 at -4.5 kV) in every
   try. A bench copy of the whole sampling network, its switches at m = 20 and 20 sampling
   capacitors a side, so that the switch charge scales with the capacitance, cut off from the
   circuit in the middle of P1 and its gates held off 10 ns later, still left the window at 20
   cycles 0.076 to 0.086 mV low in three held transients at ss_cold (seed 1 at 0 C and 1.2 V,
   seed 2 at 27 C and 1.32 V, seed 3 at 0 C and 1.2 V), recovering by 32 to 44 cycles. None of
   the three is kept; the held transients are as before.

   A 100 or 200 ns step limit on the held transients in place of 50 ns (tt, seed 1, 27 C and
   1.32 V; ff_hot, seed 1, 85 C and 1.32 V; read to 38 cycles, three runs at a time) ran 8 to 17%
   faster where no transient stopped and moved the readings by up to 0.014 mV; at ss_cold, seed 1,
   the stops came and went with the step. Not kept either.

Trim DAC
--------

Trim step over mismatch
   The first trim DAC switched binary-weighted groups of 3.97 fF units (1.575 um square) between
   two divider taps 50 mV apart. The trim_steps bench read the step between codes 15 and 16 as
   0.8116 and 0.8038 mV for two of the 16 mismatch seeds at tt, against at most 0.8 mV. The
   specification's span needs 24/31 = 0.774 mV a step, so every step must stay within 0.774 to
   0.800 mV, a window of +-1.6% about 0.787 mV. At the 15 to 16 transition all 31 units change
   sides. With the kit's capacitor mismatch of 1% um over the root of the area, one unit holds
   0.64%, the difference of 16 units against 15 holds 5.6 units' worth, 3.5% of a step on one side
   and 2.5% for the mean of both sides, so that transition misses the window at 1 sigma. Any
   binary capacitor array has the same problem: with equal voltage steps on every bit, holding that
   transition to 3 sigma needs units of about 55 um2, or 2.5 pF of trim capacitors a side.

   The trim DAC is now a voltage DAC. The 200 mV of the divider between VCMI and VOCM is a ladder of
   31 equal rppd units (1u x 62u) with taps L0 to L31 and a midpoint VM in its middle unit. A
   binary tree of 62 NMOS switches takes tap L(code) to VT, and one 60 fF capacitor a side switches
   between VT and VM, so a step is the drop across one resistor, 6.45 mV, carried by that capacitor.
   The arithmetic for a 3 sigma part:

   - a step is one unit's drop, and a 64-seed operating-point run of the ladder gave 0.23% sigma
     for a unit (0.20% for the middle unit); the kit's rppd mismatch is 1.5% um on the sheet
     resistance,
   - the scale of every step is the ratio of the trim capacitor (40 um2, 0.16% sigma a side, 0.11%
     for the mean of both sides) to Cs1 (660 um2, 0.03%),
   - together 0.26% sigma, 0.77% at 3 sigma, against the 1.6% window.

   The nominal step is 0.787 mV. The trim capacitor sets it, and contact heads add one unit's worth
   of resistance to a split unit, so the two halves of the middle unit are 0.13 um shorter than half
   a unit. The first cut (6.35 um capacitor, halves of exactly half a unit) gave 0.798 to 0.800 mV
   steps and 0.8028 mV in the middle at tt. With the fix the trim_steps bench (schematic, no
   mismatch) gave steps of 0.785 to 0.790 mV and a span of 12.19 mV at ff_hot.

Middle trim step at the top of its window
   In the clean-clone CI run of commit 688c9c4 the largest trim step over the 48 mismatch runs was
   0.7997 mV (ss_cold seed 15), against at most 0.8: the step between codes 15 and 16, which the
   integrator reads, came to 0.7834 to 0.7997 mV at ss_cold and 0.7847 to 0.7985 mV at ff_hot,
   about 0.45% sigma over the 16 seeds. That is more than the 0.26% of the arithmetic above, and
   the same seeds (8 and 15) read high at every corner, so the spread is the circuit's and not only
   the solver's; which device carries the rest was not found. The other steps, read from the tree's
   output, stayed within 0.7796 to 0.7908 mV. The two halves of the middle unit are now 30.6 um
   in place of 30.82 um, 0.7% off the middle step. `signoff sim ... trim --samples 16` then gave a
   middle step of 0.7769 to 0.7938 mV at ss_cold and 0.7792 to 0.7920 mV at ff_hot, largest steps
   of 0.7939 and 0.7925 mV, smallest 0.7769 and 0.7792 mV, and spans of at least 12.132 and 12.155
   mV; with no mismatch at tt the middle step read 0.7923 mV. The middle step stays inside 0.774 to
   0.800 mV over the 16 seeds, but at 0.45% sigma its 3 sigma range (about +-1.35%) does not fit
   the +-1.6% window with the offset from its centre that these runs show.

Trim capacitors outside the drawn integrator (review W2)
   The trim capacitors XCTP and XCTN and their four switches lived in trim_dac, so TP and TN, the
   top plates of Cs1 and on the summing nodes in P2, left the drawn integrator 1 for an undrawn
   block with no wire estimate; 0.62 fF from P1T onto TP alone had moved the test-mode offset by
   0.72 mV. They are now in integrator 1: the switches XMPM, XMPT (P half) and XMNM, XMNT (N half,
   mirrored by phase) in the device row beside the top-plate switches, XCTP left of the Cs1/Ci1
   array and XCTN right of it at the same distance, XCTP drawn as the mirror image of XCTN, and
   tracks VT BPT BNT VM above the others, BPT and BNT between VT and VM. Integrator 1 has VT and VM
   in place of TP and TN; trim_dac loses TP, TN, P1 and P2, and its CwBPT and CwBNT (the extraction
   carries those nodes). VT and VM carry 10 fF each in trim_dac, about 100 um of Metal2 from the
   ladder to the switches, equal on both. On the extraction TP and TN see 0.537 fF from P1 and
   0.559 fF from P1A each side, and P1T fell from 0.64 fF to 0.03 fF, since the trim switches now
   stand between XMQP and XMTP.

   Drawn at 6.315 um, the trim steps came out 1.3% larger: trim_max_step read 0.8006 to 0.8028 mV
   on six seeds at tt (span 12.32 to 12.36 mV) and 0.7998 to 0.8008 mV on three at ss_cold, against
   at most 0.8 mV. The mim's top-plate strap crosses the bottom plate's Metal5 margin, which puts
   0.684 fF from BPT onto TP (0.727 fF from BNT onto TN) in parallel with 54.9 fF, and the kit
   snaps 6.315 um to 6.32 um. The capacitors are now 6.27 um (54.08 fF), 54.76 and 54.80 fF with
   the strap against the 54.85 fF the steps were set with. On the schematic alone the step is now
   1.3% smaller. Then, on the extracted integrator 1 (`signoff sim signoff/kumsid.toml trim
   --corner tt --samples 16 -j 3`, 43 minutes on a loaded machine; ss_cold and ff_hot with 4
   samples, 16 and 17 minutes): largest step 0.7861 to 0.7912 mV at tt, 0.7865 to 0.7883 at ss_cold,
   0.7881 to 0.7901 at ff_hot; smallest 0.7737, 0.7756 and 0.7822 mV; span at least 12.128, 12.107
   and 12.150 mV; untrimmed offset at most 1.387, 1.109 and 1.271 mV. The test-mode bench (`--corner
   tt,ss_cold,ff_hot --samples 0`, 7.3 minutes) read test_mode_shift 0.008, 0.025 and 0.037 mV
   (0.015, 0.032 and 0.024 mV before the capacitors were resized, 0.030 and 0.064 mV at tt and
   ff_hot in earlier records) and test_input_isolation 0 at every corner. integrator1.toml: SIGNOFF
   PASS, a1 0.177 to 0.231% from 1/3; cmfb_swing unchanged (high output 0.720 to 0.724 V).

Clock generator and comparator
------------------------------

P1A of the wrong polarity
   The first cut started the P1 side from a NAND, which gives an active-low node, so P1A could not
   lead P1AB and still follow P1U. The P1 side now starts from a NOR of the inverted clock and P2D.

Negative non-overlap at CLK rising
   P1UB and P1A began to turn on while P2DB was still rising (-0.05 ns, later -0.13 ns), because
   P2D drove the start gate directly. A weak 0.3u/2u PMOS on the P2D input of the start NOR now
   gives 2.2 to 2.9 ns over the corners (clockgen bench).

P1 lag too long at ss_cold
   P1A falling to P1 falling was 10.1 ns at ss_cold with a 3u PMOS in the delay stage. With 2.7u
   it is 9.1 ns at ss_cold and 5.7 ns at ff_hot.

Comparator clock ahead of the summer switches
   P1AB rose before P1UB and P1U had switched. Wider P1U and P1UB drivers and a narrower P1AB
   driver fixed the order. The margin is one gate (0.13 to 0.38 ns in hand runs).

Decisions of up to 1.8 mV the wrong way
   With breakpoints, full density runs still lost 8 of 288 decisions at tt and 1 at ff_hot, every
   one at under 1.8 mV, and the same at chgtol 1e-17, so the circuit did it. The SR latch's gates
   sat on the StrongARM outputs, so their load depended on the stored state. Two minimum
   inverters now buffer the outputs and the SR latch is a NOR latch on the buffered outputs (39 to
   43 MOS). The 0.29 mV case that failed was then decided right. A single transparent capture
   latch, tried to save eight devices, passed a StrongARM flip during P2 through to D, so the
   master-slave capture stays.

Capture flip-flop stuck
   The first flip-flop had gate and source swapped in its transmission gates and clocked inverters
   and took the SR latch's complement, so D never moved. It was rewired, and the master takes the
   SR latch output.

Metastability held by the integration method
   With gear at reltol 1e-3 every 10 uV decision stayed at the metastable point until the next
   reset, and a tighter reltol alone did not cure it. Gear with a step much longer than the
   regeneration time constant damps the growing mode. The comparator bench runs with trap at
   reltol 1e-5 (1.57 ns at ss_cold, in seconds). Gear with a 20 ps step limit gave 1.58 ns but took
   6.7 minutes.

OTAs and bias
-------------

Sink mirror error
   The folding sinks of OTA 1 ran 19% above their mirror ratio (2.08 uA for 1.75 uA), because the
   wide two-finger sinks did not match the narrow bias diode, and the excess went into the output
   branches. The sink width was cut from 17.5u to 14.6u.

PMOS sources in triode
   The PMOS current sources sat at 0.09 V of VSD because VCP was too high. The VCP diode was
   halved, which gives 0.18 V at tt and 0.157 V at ss_cold against a VDSAT of 0.129 V.

Gain against phase margin
   4u NMOS cascodes gave 63.5 dB at tt. 8u cascodes gave 65 dB but only 62.5 degrees in P1 at
   ff_hot. The final 14u/6u cascodes give 63.3 to 64.6 dB and 70.5 degrees or more (ota1 bench).

False loop-gain crossing
   The first loop-gain crossing was found at 0.07 Hz, where the bench's operating-point inductors
   resonate. The sweep starts at 1 Hz and the crossing search at 100 Hz.

Common-mode loop break
   A first cut split the CMFB control net with an .if on a subcircuit parameter. signoff moves
   .if lines to the top of the subcircuit when it rewrites the netlists, and the run failed with
   "device already exists". A short rppd link (0.5u/2u) now joins the CMFB capacitors to the
   gates they drive, and the OTA benches inject across it.

Common mode of x1 rising with the swing (review W1)
   The CMFB sense switches XM12 and XM13 of both OTAs were NMOS alone, gate at VDD in PH2. At ss,
   0 C, 1.08 V they stop conducting on the upper swing, so the high output is no longer sensed and
   the common mode rises with the differential swing. They are now transmission gates: PMOS
   partners XM12P and XM13P (0.5u/0.13u) on a PH2B pin, P2B of the clock generator through a P2B pin
   of both integrators. The cmfb_swing bench shows it: extracted integrator 1 with the DAC bit held
   at +1 and the input 30 mV under the reference step, so x1 ramps about 10 mV a cycle after 30
   cycles of settling, read in P1 (`signoff sim signoff/kumsid.toml cmfb_swing --corner
   ss_cold,tt,ff_hot --samples 0 -j 3`, 43 to 59 s for the three). Before, at ss_cold: x1 common
   mode 0.575 V at 0.25 V differential and 0.611 V at 0.35 V, high output 0.786 V and low 0.436 V at
   0.35 V; on the old schematic alone (--schematic) 0.552 and 0.574 V, high 0.749 V, the review's
   failure; tt on the schematic stayed at 0.548 V.

   The transmission gates alone left the extracted common mode rising at every corner: 0.566 and
   0.575 V at ss_cold, 0.569 and 0.577 V at tt (high 0.752 V), and the same before the change at tt.
   The schematic stayed flat at tt, and reversing the ramp at tt moved the common mode down (0.531,
   0.522 V), so the cause was an asymmetry of the layout: the Metal3 track of samplen ran beside
   sample_bottom and put 22.5 fF onto it, against 1.1 fF from samplep, so the sensed common mode
   weighted X1P 35% above X1N, about 0.08 V of common mode a volt of differential. Only the
   capacitance on sample_bottom counts, because it is the node reset in PH1; cmfb keeps its charge.
   The sense tracks now lie between two VSS shields tied to the VSS track at the left end. After,
   the common mode holds within 0.5 mV from 0.25 to 0.35 V differential: 0.548/0.548 V at ss_cold,
   0.549/0.549 V at tt, 0.544/0.545 V at ff_hot, high output 0.723, 0.724 and 0.720 V and low 0.373,
   0.374 and 0.370 V at 0.35 V. The rows cmfb_swing_high (at most 0.75 V) and cmfb_swing_low (at
   least 0.35 V) hold it at every corner. OTA gain and margins moved under 0.04 (ota1 and ota2
   benches, all three corners). With the shields drawn, the integrator 1 bench stopped at ff_hot
   with "timestep too small" at vrefp as P1 rose; both decks now limit the step to 10 ns, and a1
   reads 0.147 to 0.195% from 1/3 (integrator1.toml, SIGNOFF PASS).

OTA 1 flicker noise above budget
   .noise on OTA 1 in P2 put the CMFB sources XM10 and XM11 (4.8u/4u, 19 um2) level with the input
   pair at 1 kHz (65 nV/rtHz each, input-referred), 4.7 uV each in the 3.9 Hz to 1 kHz band. Their
   area was quadrupled at the same W/L (9.6u/8u), which halves their share and left gain, phase
   margin and CM margin unchanged within 0.1 (ota1 bench, all three corners). The input-referred
   noise in band is now 8.8 uV at tt against 10.5 uV before (`make noise`, an estimate from .noise
   with the inputs held on 1 F so that the input pair's gate-leakage noise stays out). By device at
   tt, in band: XM2 and XM3 4.4 uV each, the folding sinks XM4 and XM5 3.6 uV each, XM10 and XM11
   2.4 uV each, every cascode and switch under 0.1 uV.

Sampler and estimators
----------------------

2.1 V across the boot switch
   With the boot capacitor charged to VDD, BOOST reached VIN + VDD = 2.12 V at ff_hot and full
   scale, so XMT held 2.1 V across its gate oxide and XMGC 2.1 V across its drain junction, against
   the 1.6 V of the model cards. Taking XMT's gate from the input side, as in the classic switch,
   would have cured the oxide but left XMGC's junction, since every NMOS drain on BOOST sits on the
   substrate. The boot capacitor now charges to VCM (0.6 V, from the reference divider), so BOOST
   peaks at VIN + 0.6 = 1.5 V and no terminal pair exceeds that. The sampler bench prints the
   largest voltage between any two terminals of any device as stress_v: 1.46, 1.49 and 1.42 V at
   tt, ss_cold and ff_hot on the extracted sampler (`signoff run signoff/sampler.toml`). The largest
   is XMS's gate to bulk while it conducts.

Sampler SFDR with 0.6 V of gate drive
   The lower gate drive made the switch resistance matter. At ss_cold the SFDR was 69.4 dB with
   XMS at 1u, 85.3 dB at 4u and 91.9 dB at 8u, while at ff_hot the 8u switch fell to 66 dB. The
   bench read each held value 20 ns before CK rose, after 1.9 us of hold in which the wide switch's
   hot leakage drooped the floating bottom plate. In the modulator the DAC drives that plate from
   P2D on, so the droop never reaches integrator 1. The bench now reads 60 ns after CK falls, where
   P2D starts the transfer, and XMS is 4u: 101.7, 85.6 and 110.6 dB at tt, ss_cold and ff_hot,
   extracted.

Sampler layout
   The first floorplan (one row of devices, the BOOST and CKB tracks running above it) met the SFDR
   row at only 83.0 dB at ss_cold on the extracted netlist. Removing the capacitance of BOOST from
   that netlist was worth about 5 dB, of TOP about 3 dB and of CKB about 3 dB, and coupling from
   CKB to TOP costs more per femtofarad than capacitance to VSS, because CKB swings by VDD at every
   edge. The cell now has two rows under the boot capacitor, which cuts BOOST's wire from about 27
   to about 7 um, and CKB runs above XMT's n-well rather than across it (85.6 dB).
   DRC traps met on the way: guard rings of different heights that share a tap bar merge their
   contacts into illegal bars (CntB rules), so only rings of equal height share one. The kit's NMOS
   generator with a ring at w = 0.5 um puts its Metal2 gate pads 0.105 um from the drain and
   source strips (M2.b), so XMC is drawn without ring or gate vias. Lone via stacks need 0.4 um
   Metal2 pads (M2.d).

Integrator 1 layout
   The first extraction gave an a1 error of 0.47 to 0.58% (integrator1 bench), because the routing
   channel took its tracks in the order first met, so X1N ran beside SN (40 fF) and P2 beside SP
   (32 fF). The tracks now follow a fixed order with the clocks at the bottom, every signal track
   between two quiet ones and the summing nodes beside VBP, VSS and VDD only: 0.15 to 0.19%.
   With the extracted integrator in the testmode bench, test_mode_shift read 0.72 mV against 0.1,
   because every gate wire left its device on the same side, so P1T coupled 0.62 fF onto TP and
   nothing onto TN. The N half is now drawn mirrored, every coupling comes in equal pairs, and the
   shift is 0.010 mV at tt.
   Other traps: narrow devices (w 0.15 and 0.3 um) with the generator's gate and contact vias break
   Metal2 spacing and Metal1 area, so they are drawn without and get their own gate via. A PMOS
   guard ring keeps Metal1 along its top and bottom edges even with gtc 0 and gbc 0, which shorted
   gates to the well, so the PMOS have no ring and each same-bulk group has its own n-well taps.
   The kit's cap_cmim generator draws nothing under 2 um, so the 1.18 um g-path capacitors are a
   Metal5 plate with mimcc drawn by the script. findlabel returns a 5 nm box, so the script takes
   its lower-left corner.
   The four folding-node sinks, 10.7 um of active each, lay in one run between substrate ties
   49.7 um apart, so the middle of XM5a and XM5b was up to 24 um from a tie, against the 20 um of
   LU.b from each part of N+Activ outside an n-well. The kit's KLayout deck, as signoff runs it,
   asks only that each transistor's active touch the 20 um zone, and passed the cell. A tie at the
   centre of the group, between XM5a and XM5b, keeps the row symmetric and every part within
   20 um; a KLayout script outside the project that takes N+Activ outside the n-well less the
   20 um zone round the ties finds nothing left in integrator 1 or the sampler.


SFDR coherence check
   The first check of a coherent record let the harmonics move with the fitted tone, so a
   one-period record fitted a harmonic series on a fraction of a bin as well and the tt record was
   refused. The harmonics are now fixed on their own bins and only the tone frequency is fitted.
   Refusing whenever the implied leakage reached half the largest spur then refused 160 of 300
   clean noise-only records. A record is now refused only when the offset is also more than four
   standard errors from the fit.

SNDR window leakage
   A 4-term Blackman-Harris window read 88 dB for tones of a known 92 dB SNR (2^16 points, 1 kHz
   band), because its sidelobes leaked the tone into the band. The estimator uses a 7-term window
   and takes the main lobe as +-7 bins, so a tone must lie above 55 Hz at 2^16 points.

Model and trim logic
--------------------

Trim threshold at the review's offset
   With the design step of 0.787 mV, an untrimmed offset of +0.388 mV leaves only -5.5 uV at
   code 15, so a search without the half-step shift still ends on code 14 only because its count
   reads 2^19 + 1. The pytest cases of the search therefore also run offsets of +0.6 and -0.2 mV,
   where the two thresholds give clearly different codes, and the logic's bench has a crafted
   bitstream whose counts fall exactly on the threshold and one below it.

Trim flow pins
   With the stock pin placement the flow put CLK on Metal3 at the right edge, within spacing of
   the power ring's via stacks, and detailed routing took 248 s to clear it on a stand-in module.
   The pins are kept to the top and bottom edges (PLACE_PINS_ARGS), which routes in about 75 s
   with no violation.

Comparator offset for the model
   The comparator-offset deck had stopped with an ngspice error at tt in an earlier, uncommitted
   version of the model bench. The same deck (a bisection on u in one ngspice run, 14 steps over
   +-0.6 V of u, about 4 uV at the comparator input) ran through with no stop at tt, ss_cold and
   ff_hot in the model bench of commit 8705481, and in the trim bench at tt with two mismatch
   seeds (11 s a reading). The earlier stop was not seen again and its cause is not known. A
   reading fails if any low decision lies above a high one, so a wrong decision can't pass as an
   offset. With no mismatch it reads -0.17, -0.77 and -0.97 mV at tt, ss_cold and ff_hot. That is
   the summer's own offset, which the reading includes. The two seeds at tt read -0.71 and
   -1.34 mV, and through g that is 4 and 8 uV at the input.

Integrator 2 summing nodes without a common mode
   The model bench at ss_cold read a2 = 0.043 against 0.39. x2 moved by about 10 mV differential
   a cycle where x1, held at 0.2 V differential, should move it by 78 mV. Integrator 2 shorted the bottom plates of Cs2 together in
   P2, so the common-mode charge of the summing nodes had no path but leakage, and they held the
   0.52 to 0.56 V that the supply ramp left on them. At ss, 0 C and 1.08 V that starves OTA 2's
   PMOS input pair and its tail. At tt and ff_hot leakage had pulled the nodes low enough to
   work. The bottom plates now go to VOCM in P2 (two NMOS switches), so each cycle brings the
   summing nodes towards VCMI. The same deck then held the nodes at 0.35 V, each output moved
   about 39 mV a cycle, and the model bench read a2 = 0.3904 at ss_cold (`signoff sim signoff/kumsid.toml model --corner
   ss_cold --samples 0`, commit 671d1c1, extracted integrator 1). The density rows at ss_cold had
   been met with the fault in.

NTF zeros off their design frequency
   The model bench reads g from integrator 1 at 8.97e-4, 7.82e-4 and 9.14e-4 at tt, ss_cold and
   ff_hot (extracted, commit 8705481), against 7.6e-4 from 2.28 fF over 3 pF, so the NTF zeros lie
   at 762, 712 and 770 Hz. The cause of the 18% excess at tt and ff_hot has not been found. The
   extracted integrator 1 puts 3 to 6 fF from the CMFB sense nodes onto GP and GN, more than the
   g capacitor itself, which is one candidate that has not been tested. Both
   ends keep the zeros inside the upper half of the band, where the worst tone stays above 80 dB.

Start-up tail in the held conditions
   With the combined extremes added, four seeds at ss_cold put the trimmed offset at up to
   0.806 mV, nearly all of it at 0 C and 1.08 V, and every seed read 0.65 mV more there than at
   27 C and 1.2 V. Each held condition runs from its own supply ramp and was read in its first
   window after 20 cycles, while 27 C and 1.2 V is read after the whole code sweep. Four readings
   in a row of one transient, with no mismatch at ss_cold, gave 0.575, 0.387, 0.322 and 0.305 mV
   at 0 C and 1.08 V, and 0.381, 0.280, 0.252 and 0.247 mV at 27 C and 1.2 V, so most of the
   difference was the tail of x1, not the circuit. The trim bench now reads each held condition
   once and leaves that window out, and takes the second. That leaves about 0.08 mV of tail at
   0 C and 1.08 V in the trimmed figure at ss_cold, and costs six windows of six cycles a run.

Mismatch draw follows the netlist order
   ngspice draws every agauss value of the kit's mismatch sections in the order in which it
   expands the instances, so a seed only gives a block the same devices in two decks when the
   same instances come before it. Two rppd resistors drawn with seed 6 swapped their values when
   a third was put ahead of them. The macro netlist had the clock generator first, while the trim
   bench's deck has no clock generator, so a trim code read on a seed was read on another sample
   of integrator 1 than the whole modulator of the same seed. The macro now instantiates the
   samplers, integrator 1, the trim DAC and the bias first, in the order of the offset readings'
   deck, and the clock generator follows them there too. The expanded decks (ngspice listing) of
   the trim bench and of the density bench with seed 6 at tt then give the same delvto to the 51
   devices of integrator 1 that we compared (the listing's lines of the other five were broken by
   warnings and were not read). The comparator is still drawn in a deck of its own.
