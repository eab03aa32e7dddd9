rules:
  marker_width: {value: 0.60, rule: hvi.1}
