"""ngspice characterisation, the sizing loop, the skew bench and Liberty."""
