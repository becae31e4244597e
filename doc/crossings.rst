Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's ranges that CI
does not run, by `make crossings` (`signoff run signoff/crossings/kumsid_crossings.toml`, which also runs
tt) on the circuits of commit 65a4cd3, 2026-12-24, with SIGNOFF PASS. The sampler and integrator 1
are their extracted layouts, every other block is its schematic. No mismatch was simulated.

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
comparator is slowest with slow transistors at 1.08 V and 0 C, and the start-up takes longest with
fast transistors.

The test-mode bench reads its offsets at 27 C and 1.2 V at every corner, because test mode serves
the tester's trim search, which runs there. Its crossings therefore change only the process and the
passives, and ff_hot_low and ff_cold_high give the same figures as ff_hot in CI.

An earlier run of the first five blocks on the circuits of commit bd0f6ef (2026-12-23) held every
row as well, with the comparator and start-up benches not yet run.
