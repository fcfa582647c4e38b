.. written by ubchain datasheet from ubchain's Liberty, signoff's lvs and pex report and the kit's Liberty; do not edit

FILL_1
======

FILL_1 is a filler of one site.

It is 1 site wide, 1.5984 um² (signoff lvs), with 0.451 fF of extracted wiring (signoff pex).
The comparable kit cell sky130_fd_sc_hd__fill_1 has no Liberty entry, so it is compared by name only.

FILL_1 has no logic and states no leakage in the Liberty.

Spread
------

The rise and fall delays of every arc must not differ by more than 25% of the larger one at the middle table point at tt_025C_1v80.

FILL_1 has no timing arc, so it has no spread.
