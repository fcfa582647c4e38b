.. written by ubchain datasheet from ubchain's Liberty, signoff's lvs, pex and bench runs and the kit's Liberty; do not edit

TAP
===

TAP is the well tap: it ties the n-well to VPWR and the substrate to VGND.

It is 1 site wide, 1.5984 um² (signoff lvs), with 0.369 fF of extracted wiring (signoff pex).
The comparable kit cell sky130_fd_sc_hd__tapvpwrvgnd_1 has no Liberty entry, so it is compared by name only.

TAP has no logic, so the Liberty states no leakage for it. In its place, signoff's bench tap is run on the extracted layout at every corner (signoff sim signoff/ubchain.toml tap fill).

.. list-table:: DC current between VPWR and VGND through TAP
   :header-rows: 1

   * - Corner
     - tap_current (pA)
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

TAP has no timing arc, so it has no spread.
