"""Generator for the uctox_hv thick-oxide standard-cell library."""
