=====================
Mekband filter model
=====================

1. Design
=========

The model (``model/``) predicts the filter's response from small-signal
models of its blocks, each fitted from a short block run at the corner. The
``model`` bench (``benches/model.py``) makes the block runs, fits the model,
and compares its centre frequency at code 16 with the AC of the whole filter
on transistors, section 2 on its extracted layout.

An OTA of U units biased at I_B reads its z node against V_VG with

    Gm = U (I_u / (n U_T)) / (0.5 + sqrt(0.25 + I_u / I_spec)),   I_u = I_B / U,
    g(s) = Gm exp(-s tau),

where n and I_spec are fitted per OTA to a sweep of Gm against I_B, and
the excess phase at 1 MHz is kept as a delay tau. Each bank output follows
I = I_nom (a + b code), fitted over the 32 codes. An input cell gives
I_z = alpha_p I_p - alpha_n I_n, each gain A exp(-s tau), with terminals at
R + sL (the regulated loop) and its z output at G_z + s C_z. An OTA output
reaches a terminal through the x node, whose share

    T(s) = 1 / (1 + (R + sL) Y_x(s))

holds the x-terminal's parasitic poles (Y_x: OTA output admittances and
wires). Each integrating node has Y(s) = s C / (1 + s R_lead C) + s C_par + Y_z.
A section then has the determinant

    D = Y1 Y2 + a g11 Y2 + a b g12 g22,   a = alpha_n T_n1,   b = alpha_p2 T_p2,

with the outputs of "Current-Mode Sixth-Order Elliptic Band-Pass Filter Using
MCDTAs", Section 2.2, taken from V1, V2 and the Z-copy current. With ideal
blocks and gm Rz infinite each section reduces to that paper's equations
(4), (10) and (16).

V_VG is shared by every OTA and held by vref through an RC filter, so it
carries about 1.5 % of the z swings at 1 MHz, which lowers each integrator's
Gm by as much. The model solves the three sections together and finds V_VG
by iteration from the OTAs' gate coupling and the node's admittance. The
centre frequency is taken as the benches take it, the geometric mean of the
-3 dB edges on 100 points a decade from 0.1 to 10 MHz.

Noise is injected block by block (OTA input voltage, each cell's equivalent
current at its p terminal, resistors, the mixer source and vref) and referred
to IIN through the whole cascade.

2. Block runs
=============

The bench makes three decks at the corner, each run once for its operating
point and then from that nodeset. They are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks
     - Figures taken
   * - ``model_bank``
     - biasbank, outputs into 0.6 V
     - every trimmed output at codes 0 to 31
   * - ``model_ota``
     - every OTA of the filter, one instance each, on an ideal PTAT bias
     - Gm at 10 kHz for 0.5 to 2 times the code-16 bias, Gm, second output and
       admittances at 1 MHz, output noise
   * - ``model_cells``
     - every input cell and follower at its sizes, on the bank at code 16;
       vref; each integrator's lead and MIM; R1 and R2
     - current gains, terminal impedances, output admittances, V_VG loads,
       noise, vref's output admittance and noise

Sizes, bias outputs, capacitors and wire loads are read from the levels, and
those of section 2 from its extraction when it is drawn.

3. Results
==========

The table below gives the model's figures at code 16 from runs of the model
bench at each corner (``signoff sim`` with the model bench on 55cf4f7 with
the model added). The transistor fc is the whole filter's AC with section 2
extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - model fc (MHz)
     - 1.0226
     - 0.9022
     - 1.1284
   * - transistor fc (MHz)
     - 1.0099
     - 0.8924
     - 1.1152
   * - fc_match_pct
     - 1.25
     - 1.10
     - 1.18
   * - untrimmed_fc_error_pct
     - 2.26
     - 9.78
     - 12.84
   * - slope factor n (95-unit OTA)
     - 1.474
     - 1.502
     - 1.511
   * - inversion coefficient at code 16
     - 0.171
     - 0.163
     - 0.166
   * - bank a, b (%)
     - 0.7460, 1.588
     - 0.7460, 1.587
     - 0.7464, 1.585
   * - least gm Rz
     - 5658
     - 5417
     - 5300
   * - Q of sections 1, 2, 3
     - 3.98, 7.65, 8.19
     - 3.97, 7.63, 8.01
     - 4.06, 8.00, 8.81
   * - input noise, 0.85 to 1.18 MHz (nA rms)
     - 19.2
     - 19.6
     - 25.3

The model sits 1.1 to 1.25 % above the transistors at every corner. With
section 2 on its schematic (``--schematic``, tt) the two agree within 0.31 %.
The rest is the drawn section's own parasitics: its leads (75 Ohm in that run,
115 Ohm since section 2 was mended at low supply) were sized
against the extra phase lag of the drawn cells, which the schematic cells of
the block runs do not have, so the model reads section 2's Q low (7.65 against
8.656) and its centre slightly high.

The model's noise at tt (19.2 nA rms at code 16) agrees with the noise bench
on transistors (19.25 nA rms after trim to code 15, section 2 extracted,
``signoff run`` of b520572).

The tester's code formula assumes the bank's straight law in the code. The
``bank_law`` bench runs the model bench's bank deck alone
(``benches/model.py bank``) and prints the largest departure of any trimmed
output from its fitted line, relative to I_nom (row model_bank_law, at most
0.3 %, the plan's share for the tuning law's bend). It reads 0.0015, 0.0007
and 0.0067 % at tt, ss_cold and ff_hot. The planted fault
``biasbank_bit2_short_unit`` draws the bit-2 branch with three units in place
of four and moves it to 1.017 % at tt (scratch copy of the project with the
patch, ``signoff sim``).

4. Limits
=========

The following are left out of the model: the test-mode OTA and relay on z1
and the comparator's input (below 0.1 % of C1), the cells' own coupling of
terminal current into V_VG (about 1 % of the OTAs'), the noise of the dumped
follower f2, and the bank's noise on the OTA tails. The block runs use a
cascoded-OTA driver (1 MOhm, 0.3 pF) at every terminal.

5. Tuning curve
===============

``python3 -m model.tuning RUN`` writes ``doc/tuning.png`` and
``build/model/tuning.csv`` from the block records that the model bench leaves
in ``RUN/spec/model/CORNER/``. The plot in this folder is from the runs that
give the results table.

Over the 32 codes fc departs by up to 2.9 % from a line through code 16 in
proportion to the bank current, which the tester's code formula assumes. The
cause is the OTAs' inversion coefficient of 0.17 at code 16, so Gm grows as
about I_B^0.89.

6. Trim yield
=============

``python3 -m model.trim_yield CORNERS SAMPLES`` draws dies from the model and
trims each as the tester does: the count follows section 1's test
oscillation, which the model takes as section 1's pole, the code comes from
``tester/trim.py`` at 27 C and 1.8 V, and the die is judged at its worst over
-40 and 85 C and 1.62 and 1.98 V. The process is drawn as a coordinate with
the sign-off corners at 3 sigma, and the mismatch from the covariance over
the ten samples of the model bench at tt. It writes ``doc/trim_yield.png``
and ``build/model/trim_yield.csv``.

The records were made by ``signoff sim`` of the model bench at each corner
and at each corner's crossings of 27 C and 1.8 V and of the supply and
temperature extremes (``--at``), and on the ten mismatch samples at tt. The
yields from 20000 dies (seed 1) are given in the table below.

.. list-table::
   :header-rows: 1

   * - Spreads drawn
     - Dies within 4 %
   * - process alone, at 27 C and 1.8 V
     - 100 %
   * - process, supply and temperature
     - 98.7 %
   * - process and mismatch, at 27 C and 1.8 V
     - 86.7 %
   * - process, mismatch, supply and temperature
     - 58.8 %

Mismatch spreads the model's fc at code 16 by 4.1 % (one sigma) but section
1's f0, which the count measures, by 2.8 %, so the trim leaves the sections'
mistracking in place. On the same samples the transistor fc at code 16
spreads by 5.6 %. The blocks' draws are not the whole filter's, so the model
and the transistors agree on the spread and not die by die.

The result is optimistic at 85 C and 1.62 V. There the block runs lose the
input cells' regulation (least gm Rz 499, terminal impedance 7.4 kOhm at tt),
and the whole filter's fc at code 16 is 0.801 MHz on transistors against
0.991 MHz from the model. At -40 C and 1.62 V on ff devices the blocks look
normal, yet the transistor fc is 0.914 MHz against the model's 1.130 MHz.
Both crossings lie outside the sign-off corners.
