Counter co-simulation
=====================

Three faults were met when the counter first ran inside ngspice.

The bit order was reversed and nothing counted, because d_cosim takes each
vector most significant bit first. The include now lists bits in Verilog
concatenation order.

Icarus runs once per ngspice session, so an ``op`` before the transient used
the counter up and COUNT stayed 0. The test-mode decks run the transient first
and take the DC input probe from its first point.

Any XSPICE device makes ngspice lower trtol to 1 for the whole circuit, which
nearly doubled the transient time. The include restores the default with
``.option xtrtol=7``.
