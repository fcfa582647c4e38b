.. written by ubchain datasheet from ubchain's Liberty, signoff's lvs, pex and bench runs and the kit's Liberty; do not edit

FILL_1
======

FILL_1 is a filler of one site.

It is 1 site wide, 1.5984 um² (signoff lvs), with 0.451 fF of extracted wiring (signoff pex).
The comparable kit cell sky130_fd_sc_hd__fill_1 has no Liberty entry, so it is compared by name only.

FILL_1 has no logic, so the Liberty states no leakage for it. In its place, signoff's bench fill is run on the extracted layout at every corner (signoff sim signoff/ubchain.toml tap fill).

.. list-table:: DC current between VPWR and VGND through FILL_1
   :header-rows: 1

   * - Corner
     - fill_current (pA)
   * - tt_025C_1v80
     - 0
   * - ss_125C_1v60
     - 0
   * - ss_n40C_1v60
     - 0
   * - ff_n40C_1v95
     - 0
   * - ff_125C_1v95
     - 0

Spread
------

FILL_1 has no timing arc, so it has no spread.
