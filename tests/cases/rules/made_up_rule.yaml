# A rule name the kit's decks do not hold
rules:
  marker_width: {value: 0.60, rule: hvi.1, deck: mr}
  marker_notch: {value: 0.35, rule: hvi.99, deck: mr}
