uctox_hv__inv_1:
  ratio: two
  skew_pct: 0.03
