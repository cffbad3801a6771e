# Mekband

Mekband is the channel filter of a low-IF receive path on SKY130: a current-mode, sixth-order
elliptic band-pass filter centred on 1 MHz with 12.9 dB passband gain. It is built from modified
current differencing transconductance amplifiers (MCDTA: a Z-copy current-differencing input
followed by weak-inversion OTAs with separately biased outputs), after "Current-Mode Sixth-Order
Elliptic Band-Pass Filter Using MCDTAs" (Y. Li, Radioengineering), Section 2. The filter is tuned
by one bias current with a 5-bit trim. A test mode makes the band-pass section oscillate, a
comparator squares it and a SystemVerilog counter measures it, so that the production tester can
pick the trim code.

## 1. Block diagram

```
        IREF 10 uA PTAT    TRIM[4:0]         TEST                       CLK 10 MHz
             |                 |               |                             |
        +----v-----------------v----+    +-----v-----+                       |
        | biasbank  I_u (47 + code) |    | vref V_VG |--> gates of every OTA, |
        +---------------------------+    +-----------+    cdi and cfollow    |
 IIN  +------------+      +--------------+      +---------------+            |
 ---->| bq_bp      |----->| bq_hpn       |----->| bq_lpn        |----> IOUT  |
      | 1.0 MHz    |      | 0.786 MHz    |      | 1.2723 MHz    |            |
      | Q 3.939    |      | Q 8.656      |      | Q 8.656       |            |
      |            |      | fn 0.4161MHz |      | fn 2.4035 MHz |            |
      +-----+------+      +--------------+      +---------------+            |
            | z1 (oscillates in test mode, kicked on chip by testpair)       |
      +-----v------+   OSC   +-----------------------------------+           |
      | comp       |-------->| counter: 320 CLK wait, 32 periods |<----------+
      +------------+         +-----------------------------------+--> COUNT[9:0], DONE
  biquad = two MCDTAs + two grounded cap_mim_m3_1; MCDTA = cdi or cdin + one or two OTAs
```

## 2. Results

Every figure below is from the schematic (transistor level, junction areas, estimated wire
loads), simulated by the named bench of `signoff/mekband.toml`. The rows that are not met yet
are listed with their reason in `signoff/pending`.

RESULTS_TABLE

## 3. Use

The project needs `signoff`, the project's sign-off tool, together with ngspice, Icarus Verilog and
the sky130A PDK under `$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item is on the pending list.

Set up and run the main job (the whole filter at the typical corner):

    make setup run

Pass the tests (`signoff run` on each configuration in `signoff/`, then pytest):

    make test

## 4. Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf subcircuits, one a file (ota, ota2, cdi, cdin, cfollow, testpair, biasbank, vref, comp) |
| `levels/` | mcdta, bq_bp, bq_hpn, bq_lpn and the analog top mekband |
| `benches/` | ngspice decks, command benches and the measurement code |
| `rtl/` | the counter and its co-simulation wrapper |
| `tester/` | the production trim procedure |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review table and design notes |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
