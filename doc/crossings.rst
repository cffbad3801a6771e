=====================================
Mekband block runs at the crossings
=====================================

1. Runs
=======

Each block's short bench was run once at four crossings of the ranges that
the specification allows, in addition to the three sign-off corners. The
crossings are the corners of ``benches/crossings.toml``, which CI does not
run. Every figure below is from the schematic, made by one command on the
merged design:

    signoff sim benches/crossings.toml function mcdta bias vref comp comp_offset ota loop cdi_char --corner ss_cold_rclow,ff_hot_lowvdd,ff_hot_rchigh,ss_hot_lowvdd --samples 0

The crossings are given in the table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VDD
     - Temperature
     - Poly and MIM
   * - ss_cold_rclow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_lowvdd
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_rchigh
     - ff
     - 1.98 V
     - 85 C
     - high
   * - ss_hot_lowvdd
     - ss
     - 1.62 V
     - 85 C
     - high

The test-mode benches (``count`` and the five test-mode cases) and the trimmed filter were
not run at the crossings.

2. Results
==========

The table below gives the figures that bear on a row, at each crossing.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - ss_cold_rclow
     - ff_hot_lowvdd
     - ff_hot_rchigh
     - ss_hot_lowvdd
   * - function selectivity_db (function, >= 30)
     - 50.5
     - 50.7
     - 50.3
     - 50.4
   * - function vin_offset_mv (input_offset, <= 10)
     - 0.28
     - 0.27
     - 0.13
     - 0.45
   * - function iout_dc_ua (output_dc, <= 0.5)
     - 0.28
     - 0.08
     - 0.07
     - 0.13
   * - vref vg_v (vg_level, 0.75 to 0.85)
     - 0.795
     - 0.795
     - 0.796
     - 0.799
   * - ota gm_temp_pct (ota_gm_temp, <= 2)
     - 1.66
     - 1.81
     - 1.64
     - 1.65
   * - ota gm_supply_pct (ota_gm_supply, <= 1)
     - 0.88
     - 0.82
     - 0.81
     - 0.87
   * - mcdta gm_rz (gm_rz, >= 750)
     - 8159
     - **597**
     - 4900
     - **649**
   * - loop phase_margin_deg (loop_stability, >= 45)
     - 107
     - **no loop**
     - 69.8
     - **no loop**
   * - comp delay_from_crossing_ns (comp_delay, <= 30)
     - 26.2
     - 29.8
     - **30.0**
     - **30.5**
   * - comp_offset offset_mv (comp_offset_corners, +-10)
     - 0.13
     - 0.79
     - 0.66
     - 0.21
   * - bias trim_step_pct (trim_step, <= 1.6)
     - 1.588
     - 1.586
     - 1.583
     - 1.587

3. Findings
===========

At 85 C and 1.62 V the differencing inputs lose their regulation.
``cdi_char`` leaves the cdi terminals 55 to 99 mV from vg and the cdin n
terminal 54 to 96 mV from vg, ``loop`` finds no negative-feedback loop at the
cdi p terminal, and gm*Rz of ``mcdta`` drops to 597 and 649. The cause is the
cells' fold bias, not the benches': the fold nodes fall under vg, the
common-gate input devices go into triode and the loop amplifiers rest at VDD
(``doc/failures/hot-low-supply-fold.rst``). The whole filter lost the same
terminals (n1 of every section at 0.69 V at ff_hot_lowvdd). ``function`` only
watches the cdin p terminal, which stays regulated. Section 2's input cell is
now mended (``doc/failures/section2-supply-q.rst``). Sections 1 and 3 are not,
and after trim the filter's gain reaches 14.72 dB at ff, 1.62 V, 85 C. CI
judges the trimmed filter at every crossing of 1.62 and 1.98 V with -40 and
85 C (rows centre_frequency_crossings and gain_crossings). The open part is
listed in ``signoff/pending`` (crossing_hot_low_supply, gain_crossings).

The comparator's delay from the crossing reaches 30.0 and 30.5 ns at the two
hot crossings with high poly and MIM, against 30 ns. It is listed in
``signoff/pending`` (crossing_comp_delay).

V_VG now holds within 6 mV of 0.80 V at every crossing. The earlier reference
left 0.879 V at ff_hot_rchigh (``doc/failures/vref-resistor-corner.rst``).
