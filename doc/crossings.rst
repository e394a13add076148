.. ------------------------------------------------------------------------
.. crossings.rst  Short testbenches at the corner crossings
.. ------------------------------------------------------------------------

=====================================
Short testbenches at the corner crossings
=====================================

1. Crossings
============

The specification's ranges allow four crossings beyond the three sign-off corners. ``make crossings``
(scripts/crossings.sh) runs the shortest testbench of each block at each of them: spread (40 seeds),
power, dac, comparator and noise. The crossings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 10 20

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_high
     - ss
     - 1.98 V
     - 0 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ss_res_low
     - ss
     - 1.8 V
     - 27 C
     - low
   * - ff_res_high
     - ff
     - 1.8 V
     - 27 C
     - high

2. Results
==========

The run ``CORES=1 scripts/crossings.sh`` on the final design was stopped after its first crossing,
because the machine was needed for the whole-macro runs. Its completed figures are given below,
together with the DAC testbench at all four crossings from the design review of the replica DAC
(``signoff sim`` of the dac testbench at each crossing, one core).

.. list-table::
   :header-rows: 1
   :widths: 18 14 40 28

   * - Crossing
     - Testbench
     - Figure
     - Result
   * - ff_hot_low
     - spread
     - sigma of the all-60 differential, 40 seeds
     - 5.80 mV, above the 4 mV row
   * - ff_hot_low
     - power
     - analog supply power
     - 21.0 uW, below 40 uW
   * - ff_hot_low
     - dac
     - tap step, largest step settled, ripple
     - 3.33 mV, 4 cycles, 0.90 mV
   * - ss_cold_high
     - dac
     - tap step, largest step settled
     - 4.21 mV, 9 cycles
   * - ff_res_high
     - dac
     - tap step
     - 4.43 mV (about 0.70 mV at the input at the largest trim gain seen)
   * - ss_res_low
     - dac
     - tap step, trip points at codes 0 and 63 with no mismatch
     - 3.17 mV, +-14.7 mV

No block stopped working where it was run. The DAC's span at ss_res_low is the smallest seen, which is
design review finding R17. The comparator and noise testbenches at every crossing, and the spread and
power testbenches at the three other crossings, were not run in this release, so the crossings stay
on the pending list (``crossings``).
