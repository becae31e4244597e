Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's ranges that CI
does not run, by `signoff sim signoff/crossings/kumsid_crossings.toml sampler ota1 ota2 clockgen
testmode --corner ss_cold_high,ff_hot_low,ff_cold_high,ss_fast_passives,ff_slow_passives
--samples 0` (the `make crossings` configuration) on the circuits of commit bd0f6ef, 2026-12-23. The
sampler and integrator 1 are their extracted layouts, every other block is its schematic. No
mismatch was simulated.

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
   * - test_input_isolation
     - at most 0.1 mV
     - 0.0001 mV
     - ff_hot_low
   * - test_mode_shift
     - at most 0.1 mV
     - 0.066 mV
     - ff_hot_low

As the review expected, fast, cold and high supply is the clock generator's tightest crossing, with
the phase-line wiring in place (1.50 ns of non-overlap and 36.9 ns of comparator gap).

Not run yet: the comparator bench and the start-up bench (the summer and the whole circuit) at
these crossings, since the comparator and the whole-circuit step control were being reworked for
run time when this run was made.
