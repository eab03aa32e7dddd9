# A tap every 28 sites (13.44 um), and one at each row end where a logic
# cell's pdiff would lack its nwell enclosure.
tapcell \
  -distance 13.44 \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(TAP_CELL_NAME)"
