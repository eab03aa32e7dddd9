# Inverter whose nwell stops 5 nm inside the left, right and top edges
cell: uctox_hv__inv_1
template:
  nwell: {side_overhang: -0.005, top_overhang: -0.005}
