# taps 14 um apart in each row, staggered between rows, so that no cell lies more than
# 7 um from a tap of its own wells (the kit's limit is 15 um)
tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
