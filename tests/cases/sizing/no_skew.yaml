uctox_hv__inv_1:
  ratio: 2.764
