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
      | comp       |-------->| counter: 450 CLK wait, 32 periods |<----------+
      +------------+         +-----------------------------------+--> COUNT[9:0], DONE
  biquad = two MCDTAs + two grounded cap_mim_m3_1; MCDTA = cdi or cdin + one or two OTAs
```

## 2. Results

Every figure below is from the schematic (transistor level, junction areas, estimated wire
loads), simulated by the named bench of `signoff/mekband.toml`.

The table below gives each row at its worst corner over tt, ss_cold and ff_hot, from
`signoff run signoff/mekband.toml` (schematic). "Met" and "open" are the run's verdicts; every
open row is in `signoff/pending` with its reason.

| row | figure | limit | worst | state |
|---|---|---|---|---|
| function_typical | selectivity, 3 tones, code 16 | >= 30 dB at tt | 49.7 dB | met |
| function | the same, every corner | >= 30 dB | 42.1 dB (ss_cold) | met |
| centre_frequency | fc error after trim | <= 4 % | 0.33 % (tt), 18.4 % (ss_cold) | open |
| rejection_low | below 0.45 MHz | >= 35 dB | 32.1 dB (ss_cold) | open |
| rejection_high | 2.2 to 30 MHz | >= 35 dB | 38.4 dB (ff_hot) | met |
| rejection_*_mismatch | 10 samples at tt | >= 35 dB | 37.1 / 37.5 dB | met |
| gain | at 1 MHz after trim | 11.4 to 14.4 dB | 11.27 dB (ss_cold) | open |
| passband_flatness | 0.85 to 1.18 MHz | <= 2 dB | 1.31 dB (tt), 12.8 dB (ss_cold) | open |
| noise | input-referred, tt | <= 30 nA rms | 11.2 nA rms | met (stretch 15 met) |
| thd | 2 uA peak, 1 MHz | <= 1 % | 0.73 % (ss_cold) | met |
| test_count | count prediction | <= 1.5 % | 0.52 % (ss_cold) | met |
| test_startup | TEST to settled z1 | <= 40 us | 5.4 us (ss_cold) | met |
| power | tt, 1.8 V | <= 2.5 mW | 2.82 mW | open |
| loop_stability | least phase margin | >= 45 deg | 60.5 deg (ff_hot) | met |
| input_offset | V(IIN) - V_VG | <= 10 mV | 1.63 mV (ss_cold) | met |
| output_dc | DC out of IOUT | <= 0.5 uA | 1.48 uA (ff_hot) | open |
| vg_level | V_VG | 0.75 to 0.85 V | 0.780 to 0.827 V | met |
| gm_rz | least of six integrators | >= 750 | 1102 (ff_hot) | met |
| trim_step / down / up | bank law | 1.6 / 25 / 25 % | 1.59 / 25.35 / 23.79 % | up open |
| model_match, counter, flow rows | | | not built | open |

The passband after trim at the three corners (`make plots`, from the same run) is in
`doc/response.png`.

![response](doc/response.png)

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
