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
     - 50.1
     - 49.6
     - 50.6
   * - function vin_offset_mv (input_offset, <= 10)
     - 0.24
     - 0.19
     - 0.11
     - 0.27
   * - function iout_dc_ua (output_dc, <= 0.5)
     - 0.24
     - 0.02
     - 0.09
     - 0.06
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
     - 2239
     - **535**
     - 1698
     - **672**
   * - loop phase_margin_deg (loop_stability, >= 45)
     - 88.6
     - **no loop**
     - 59.2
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

At 85 C and 1.62 V the fold nodes of the input cells' default bias fall
under vg, the common-gate input devices go into triode and the loop
amplifiers rest at VDD (``doc/failures/hot-low-supply-fold.rst``). This
happens in the whole filter as well as in the block benches, because the
benches bias the cells as the filter does. ``function`` only watches the
cdin p terminal, whose fold cascode ends on z and so stays regulated. cdin
and the cdi of section 3 now hold their terminals within 0.28 mV of vg at
both low-supply hot crossings (``cdi_char``). The cdi of the drawn section 2
keeps the default bias, so ``loop`` still finds no loop at its p terminal
there, and its Q reaches 14.8 in the filter at ff_hot_lowvdd. The conveyors
keep a fold node of 0.83 V, which holds their input but leaves 2.3 to 3.3 MOhm
at z, and with cdin's z (2.4 MOhm) this keeps gm*Rz of ``mcdta`` under 750
there. The crossing is listed in ``signoff/pending``
(crossing_hot_low_supply).

The comparator's delay from the crossing reaches 30.0 and 30.5 ns at the two
hot crossings with high poly and MIM, against 30 ns. It is listed in
``signoff/pending`` (crossing_comp_delay).

V_VG now holds within 6 mV of 0.80 V at every crossing. The earlier reference
left 0.879 V at ff_hot_rchigh (``doc/failures/vref-resistor-corner.rst``).
