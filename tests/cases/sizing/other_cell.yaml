uctox_hv__nokit_1:
  ratio: 2.764
  skew_pct: 0.03
