Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's ranges that CI
does not run, by `make crossings` (`signoff run signoff/crossings/kumsid_crossings.toml`, which
runs tt as well) on the circuits of commit 6a98dd7, 2026-12-24, with SIGNOFF PASS. The sampler and
integrator 1 are their extracted layouts, every other block is its schematic. No mismatch was
simulated.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors, capacitors
   * - ss_cold_high
     - ss
     - 1.32 V
     - 0 C
     - slow
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - fast
   * - ff_cold_high
     - ff
     - 1.32 V
     - 0 C
     - fast
   * - ss_fast_passives
     - ss
     - 1.08 V
     - 0 C
     - fast
   * - ff_slow_passives
     - ff
     - 1.32 V
     - 85 C
     - slow

Every row held at every crossing. The worst value of each row and where it fell:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - at
   * - sampler_sfdr
     - at least 80 dB
     - 84.03 dB
     - ss_fast_passives
   * - sampler_stress
     - at most 1.6 V
     - 1.494 V
     - ss_cold_high
   * - ota1_gain
     - at least 60 dB
     - 63.17 dB
     - ff_hot_low
   * - ota1_phase_margin
     - at least 60 degrees
     - 70.9
     - ff_cold_high
   * - ota1_cm_phase_margin
     - at least 45 degrees
     - 83.8
     - ss_cold_high
   * - ota2_phase_margin
     - at least 60 degrees
     - 76.9
     - ff_cold_high
   * - ota2_cm_phase_margin
     - at least 45 degrees
     - 81.9
     - ff_cold_high
   * - integrator1_gain
     - at most 0.5%
     - 0.191%
     - ff_hot_low
   * - comparator_resolve
     - at most 20 ns
     - 3.03 ns
     - ss_fast_passives
   * - comparator_sign
     - at most 0 wrong decisions
     - 0
     - every crossing
   * - clockgen_comparator_gap
     - at least 30 ns
     - 36.9 ns
     - ff_cold_high
   * - clockgen_nonoverlap
     - at least 1 ns
     - 1.50 ns
     - ff_cold_high
   * - clockgen_sampler_lag
     - at least 3 ns
     - 11.5 ns
     - ff_cold_high
   * - startup
     - at most 32 cycles
     - 18 cycles
     - ff_cold_high
   * - offset_untrimmed
     - at most 12 mV
     - 0.114 mV
     - ff_hot_low
   * - trim_max_step
     - at most 0.8 mV
     - 0.7879 mV
     - ss_fast_passives
   * - trim_monotonic
     - at least 0
     - 0.7804 mV
     - ss_cold_high
   * - trim_span
     - at least 12 mV
     - 12.159 mV
     - ff_slow_passives
   * - test_input_isolation
     - at most 0.1 mV
     - 0.0000 mV
     - every crossing
   * - test_mode_shift
     - at most 0.1 mV
     - 0.064 mV
     - ff_hot_low

As the review expected, fast, cold and high supply is the clock generator's tightest crossing, with
the phase-line wiring in place (1.50 ns of non-overlap and 36.9 ns of comparator gap). The
comparator is slowest with slow transistors at 1.08 V and 0 C, and the start-up takes longest, 18
cycles, with fast transistors at 1.32 V.

The test-mode and trim benches read their offsets at fixed temperatures and supplies at every
corner: test mode at 27 C and 1.2 V, where the tester's trim search runs, and the trim bench at 27
C and 1.2 V for the steps and span and at 1.08 and 1.32 V, 0 C and 85 C for the untrimmed offset.
Their crossings therefore change only the process and the passives. ff_hot_low and ff_cold_high
give the same figures in both benches, and the test-mode figures at ss_cold_high equal those of
CI's ss_cold.

An earlier run of the sampler, OTA, clock generator and test-mode benches on the circuits of commit
bd0f6ef (2026-12-23) held every row as well.
