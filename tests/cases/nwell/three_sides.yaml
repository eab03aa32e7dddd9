# Tap whose nwell sticks out 0.19 um past the left, right and top edges
cell: uctox_hv__tapvpwrvgnd_1
template:
  nwell: {side_overhang: 0.19, top_overhang: 0.19}
  marker: {side_overhang: 0.19, top_overhang: 0.19}
