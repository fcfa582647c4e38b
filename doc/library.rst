ubchain library
===============

ubchain is a library of arithmetic standard cells for SKY130, drawn on the row of the kit's
high-speed library. Its cells carry the carry, increment and priority paths of datapaths. Every
device is a ``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8`` at L = 0.15 um and
W of at least 0.42 um, sized per cell for speed and stated in the cell's CDL.

Row template
------------

Every dimension of a cell is read from rules/sky130_cells.csv (kit rules, from SKY130 Design
Rules, Periphery Rules) or rules/ubchain_template.csv (the template below).

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - ubchain_site, 0.48 by 3.33 um, CLASS CORE, SYMMETRY Y
   * - Rails
     - met1 VGND at y = 0 and VPWR at y = 3.33, 0.48 um wide and centred on the edge, over li1
       0.17 um wide, joined by one mcon per site
   * - met1 tracks
     - pitch 0.37 um from y = 0.185; the first and last lie under the rails, so 7 are free
   * - li1 pin tracks
     - x = 0.24 + 0.48 k
   * - N-well
     - from y = 1.665 to 0.19 um past the upper edge and both sides
   * - Implants
     - nsdm from 0.19 um below the lower edge to y = 1.665, psdm from there to 0.19 um past
       the upper edge, both across the whole cell
   * - Diffusion
     - n from y = 0.33 upwards, p from y = 3.00 downwards
   * - Gate band
     - poly contacts between the diffusions, with their li1 pads from y = 1.21 to 1.75, so that
       each pad covers the met1 tracks at 1.295 and 1.665; npc spans the cell at the band

Logic cells have no taps. TAP ties the n-well to VPWR and the substrate to VGND, and its ntap and
ptap sit in implant islands 0.48 by 1.095 um, so that the hole each island leaves in the other
implant (0.5256 um²) is twice the 0.265 um² of n/psd.11.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Sites
     - Devices (W in um)
     - State
   * - INV_1
     - Y = !A
     - 3
     - n 0.74, p 1.12
     - drawn
   * - CARRYN_1
     - CON = !(A&B | A&CI | B&CI), one mirror stage
     - 8
     - 5 n 0.74, 5 p 1.12
     - drawn
   * - TAP
     - ties the wells; ports VPWR and VGND only
     - 1
     - none
     - drawn
   * - FILL_1
     - filler with its wells labelled
     - 1
     - none
     - drawn
   * - INCB_1
     - S = A ^ CI, CO = A & CI
     -
     -
     - not drawn
   * - PRIOB_1
     - GRANT = REQ & EN_IN, EN_OUT = EN_IN & !REQ
     -
     -
     - not drawn
   * - GPC_1
     - G = GH | PH&GL, P = PH&PL
     -
     -
     - not drawn
   * - TIEHL, BUF_2, CARRYN_2, INV_4
     - as their names say
     -
     -
     - not drawn

Every logic cell has the supply ports VPWR, VGND, VPB and VNB. Signal pins are li1 shapes, each
with an access point where a li1 pin track crosses a free met1 track. CARRYN_1's two A gates are
joined by a met1 bar on the track at y = 1.665, so its B pin is reached on the track at 1.295.

Besides the delay of its chain bench, each carry, increment and priority cell must beat the
comparable extracted kit cell in supply energy per cycle at the same load and input ramp, at every
corner. INCB_1 must also beat ha_1 from CI to S, PRIOB_1 must be timed from EN_IN to GRANT and
from REQ to EN_OUT, and GPC_1 must beat a21o_1 on G and P, each at a stated load and at every
corner. These rows are written with each cell.

Results
-------

Figures from ``make test`` (``signoff run signoff/ubchain.toml``, report in
build/signoff/ubchain/report.json), run on 2026-12-19 on the 8-core machine.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
     - Goal (um²)
     - Wiring (fF)
   * - INV_1
     - 4.7952
     - 4.7952
     - 1.68
   * - CARRYN_1
     - 12.7872
     - 12.7872
     - 4.48
   * - TAP
     - 1.5984
     -
     - 0.37
   * - FILL_1
     - 1.5984
     -
     - 0.45

.. list-table:: Benches, slower edge of the chain and energy against the kit
   :header-rows: 1

   * - Corner
     - carry8 (ps)
     - carry8 limit (ps)
     - carry_energy (ratio)
   * - tt_025C_1v80
     - 885.8
     - 1279
     - 0.682
   * - ss_125C_1v60
     - 1296.1
     - 2207
     - 0.691
   * - ss_n40C_1v60
     - 1417.9
     - 2526
     - 0.697
   * - ff_n40C_1v95
     - 663.1
     - 845
     - 0.675
   * - ff_125C_1v95
     - 686.8
     - 870
     - 0.717

carry_energy is the supply energy of one CI cycle of CARRYN_1 over that of the kit's maj3_1
(C input), both propagating with A = 1 and B = 0 into 5 fF from a 100 ps ramp. Its per-corner
values come from ``signoff sim signoff/ubchain.toml carry_energy``, run the same day. TAP and
FILL_1 draw 0 pA from VPWR at every corner (rows tap_current and fill_current).

Views and checks
----------------

.. list-table::
   :header-rows: 1

   * - View
     - Source
     - Judged by signoff
   * - CDL
     - cells/NAME/NAME.cdl, written by hand
     - lvs
   * - GDS
     - cells/NAME/NAME.py, by ``ubchain build``; never committed
     - drc, abutment, lvs, pex, original
   * - LEF
     - written from the GDS by ``ubchain build``; committed as cells/NAME/NAME.lef and
       lef/ubchain_site.lef
     - lef, rebuilt
