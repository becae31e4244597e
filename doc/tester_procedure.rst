Tester procedure for the offset trim
====================================

The macro trims its own input-referred offset. With TEST high the samplers are held off and the
modulator samples an internal 0.6 V node, so its input is shorted. The trim logic
(rtl/kumsid_trim.sv) then counts BIT and settles a 5-bit code one bit at a time, from the MSB down,
and raises DONE. The tester reads the code on CODE[4:0] and programs it into the part, which drives
the TRIM[4:0] pins from then on. The search runs at 27 C and 1.2 V, and the code is then held over
the whole supply and temperature range.

Set-up
------

Every pin is driven as in normal operation:

.. list-table::
   :header-rows: 1

   * - pin
     - level
   * - VDD
     - 1.2 V
   * - VREFP, VREFN
     - 0.9 V and 0.3 V, each through at most 1 kOhm
   * - IBIAS
     - 1 uA into the pin
   * - CLK
     - 256 kHz, 50% duty, running from before reset
   * - INP, INN
     - any level between 0.3 and 0.9 V; the input is isolated in test mode
   * - TRIM[4:0]
     - any code; the DAC takes CODE while TEST is high

The logic does not synchronise its inputs. The tester must change RST_N, TEST and TRIM[4:0]
between 0.1 and 0.4 of a clock period after CLK rises (0.4 to 1.6 us at 256 kHz), the window for
which the routed logic is timed (flow/trim/constraint.sdc).

Sequence
--------

#. Hold RST_N low for at least two clock cycles, with the clock running, then release it. CODE
   reads 16 (10000) and DONE reads 0.
#. Raise TEST. The logic discards 64 cycles while the modulator settles, then for each of the
   five bits it applies a trial code, discards 16 cycles and takes a triangular-weighted count of
   BIT over 2 x 1024 cycles. The bit stays set when the count lies below half of the weight sum
   plus half a trim step (2^19 + 344 counts of 2^20), so the search ends on the code nearest zero
   residual.
#. Wait for DONE. It rises 10384 clock cycles after the first rising edge of CLK with TEST high,
   40.6 ms at 256 kHz. Poll DONE, or wait 11000 cycles (43 ms).
#. Read CODE[4:0] while DONE is high. CODE is offset binary: code 0 trims by -12 mV, code 31 by
   +12 mV, and codes 15 and 16 by -0.39 and +0.39 mV.
#. Program the code into the part's TRIM[4:0] pins and lower TEST. In normal mode the DAC takes
   TRIM[4:0]. Lowering TEST also clears DONE and returns CODE to 16.

Raising TEST again restarts the search from the beginning, as does a reset.

Failures
--------

- DONE never rises within 11000 cycles: the clock, reset or TEST did not reach the logic, or the
  logic is faulty. Check that CLK runs and that RST_N and TEST are high, repeat the sequence once,
  then reject the part.
- CODE is 0 or 31: the untrimmed offset lies at or beyond the end of the trim range (about
  12 mV), so the search could not tell whether the end code leaves the residual inside 1 mV. The
  untrimmed offsets of the 16 mismatch samples lie within 1.7 mV on transistor benches, so an
  end code points at a fault. Measure the offset with the code programmed (density at zero input
  over 2 x 1024 cycles, counted as in the search) and reject the part if it exceeds 1 mV.
- The code read differs from a repeat of the search by more than one step: a noisy supply or
  reference at the tester. Repeat with the supply and references checked.
