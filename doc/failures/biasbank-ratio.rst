Bias bank ratios moved with the load voltage
============================================

The first bank held its output ratios only to 0.5 to 2 % over the load range
of 0.3 V to VDD - 0.45 V (``bias`` deck, three corners).

Cause. The self-biased cascode left the pfet_01v8_lvt mirror devices near the
edge of saturation, where long PMOS devices of this kit still lose 0.5 to 1 %
per 100 mV of drain voltage.

Fix. Each cascode gate sits one resistor drop (IREF x 30 kOhm) from its diode
and the cascodes are wider. The spread is now 0.19 % or less at every corner.
